* lndrv: inverting edge-setting driver; strong finger in the fast speed only, weak finger always
* Into 25 fF at ff: fast edge >= 0.3 ns, LN edge >= 1 ns. Heavier lines take several, each
* its own instance. Bodies on VP/VN (VDDD/VSSD in the interface, VDDL/VSS in the core).
.subckt lndrv IN OUT LN LNB VP VN
* strong finger: pfet 3x nfet; L above minimum holds the 0.3 ns fast edge at ff
XPs OUT IN ps VP sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.1701 pd=3.1 ps=1.53
XPe ps LN VP VP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.1701 as=0.3654 pd=1.53 ps=3.1
XNs OUT IN ns VN sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0567 pd=1.42 ps=0.69
XNe ns LNB VN VN sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0567 as=0.1218 pd=0.69 ps=1.42
* weak finger: minimum switch over an always-on long device that sets its current
XPw OUT IN pw VP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0567 pd=1.42 ps=0.69
XPl pw VN VP VP sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.0567 as=0.1218 pd=0.69 ps=1.42
XNw OUT IN nw VN sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0567 pd=1.42 ps=0.69
XNl nw VP VN VN sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.0567 as=0.1218 pd=0.69 ps=1.42
.ends lndrv
