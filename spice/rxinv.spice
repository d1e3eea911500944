* rxinv: crossing receiver input, one per wire
* Equal nfet and pfet gates: the gate charge of a pair's rising and falling wires nearly cancels.
.subckt rxinv A Y VP VN
XP Y A VP VP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN Y A VN VN sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends rxinv
