* lndrv: an inverting driver with two fingers, the edge-setting stage of Cowslip.
* The strong finger acts only in the fast speed (LN = 0, LNB = 1); the weak long-channel
* finger acts always, so in the low-noise speed (LN = 1) every edge it makes is slow and its
* peak current small. One lndrv drives about 25 fF (a crossing wire and its ~1 fF receiver);
* heavier lines take several in parallel, each its own instance.
* Edges into 25 fF, sized at ff (the sharpest corner): fast >= 0.3 ns, LN >= 1 ns.
* VP and VN are the driver's own supply and ground; bodies sit on them (on VDDD/VSSD in the
* interface, where the nfets are in a deep n-well, and on VDDL/VSS in the core).
.subckt lndrv IN OUT LN LNB VP VN
* strong finger: pfet 3x the nfet's width for equal edges; longer than minimum L so the
* fast edge stays >= 0.3 ns at ff (series enables are minimum length, shared diffusion)
XPs OUT IN ps VP sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.1701 pd=3.1 ps=1.53
XPe ps LN VP VP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.1701 as=0.3654 pd=1.53 ps=3.1
XNs OUT IN ns VN sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0567 pd=1.42 ps=0.69
XNe ns LNB VN VN sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0567 as=0.1218 pd=0.69 ps=1.42
* weak finger: a minimum switch in series with an always-on long-channel device that sets
* its current (~1 ns at ff into 25 fF); the switch keeps the input small (about 5 fF in all).
XPw OUT IN pw VP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0567 pd=1.42 ps=0.69
XPl pw VN VP VP sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.0567 as=0.1218 pd=0.69 ps=1.42
XNw OUT IN nw VN sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0567 pd=1.42 ps=0.69
XNl nw VP VN VN sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.0567 as=0.1218 pd=0.69 ps=1.42
.ends lndrv
