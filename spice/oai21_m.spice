* oai21_m: Y = not((A1 or A2) and B). With an inverter it makes ctrl's reset-dominant latch:
* act = B and (set or act), where B low (the wordline end) wins over any set.
.subckt oai21_m A1 A2 B Y VP VN
XPa1 Y A1 p1 VP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1701 pd=3.1 ps=1.53
XPa2 p1 A2 VP VP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.1701 as=0.3654 pd=1.53 ps=3.1
XPb Y B VP VP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNa1 Y A1 n1 VN sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1134 pd=2.26 ps=1.11
XNa2 Y A2 n1 VN sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1134 pd=2.26 ps=1.11
XNb n1 B VN VN sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1134 as=0.2436 pd=1.11 ps=2.26
.ends oai21_m
