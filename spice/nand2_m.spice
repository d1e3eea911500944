* nand2_m: two-input NAND for Cowslip's control and decode paths (light loads).
* Series nfets doubled to 0.84 so the fall matches inv_m; parallel pfets 0.84 each.
.subckt nand2_m A B Y VP VN
XPa Y A VP VP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPb Y B VP VP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNa Y A n1 VN sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1134 pd=2.26 ps=1.11
XNb n1 B VN VN sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1134 as=0.2436 pd=1.11 ps=2.26
.ends nand2_m
