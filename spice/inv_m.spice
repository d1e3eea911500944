* inv_m: Cowslip's own minimum inverter (hand-sized, about 1 fF of input), used as the
* matched receiver of every crossing pair and for light internal loads.
* pfet twice the nfet's width for a switching point near mid-rail.
.subckt inv_m A Y VP VN
XP Y A VP VP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN Y A VN VN sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends inv_m
