* nand3_m: three-input NAND, the row gate of the decoder (predecode, predecode, WLEN) and of
* the dummy row 17. Series nfets 1.26 (3x the inverter's) for a matched fall; pfets 0.84.
.subckt nand3_m A B C Y VP VN
XPa Y A VP VP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPb Y B VP VP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPc Y C VP VP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNa Y A n1 VN sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1701 pd=3.1 ps=1.53
XNb n1 B n2 VN sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1701 as=0.1701 pd=1.53 ps=1.53
XNc n2 C VN VN sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1701 as=0.3654 pd=1.53 ps=3.1
.ends nand3_m
