* sae_drv: replica bitline to sense enable (reads only) and wordline end
.subckt sae_drv RBL RD LN LNB SAE WL_END VDDL VSS
* trip stage: lvt pfet over two stacked nfets, trips at 0.9-1.3 V over the corners
* (a standard pfet stayed near 0.8 V at ss); two fingers of 2.1 um share the drain
XPt trip RBL VDDL VDDL sky130_fd_pr__pfet_01v8_lvt w=4.2 l=0.35 ad=0.588 as=1.218 pd=4.76 ps=9.56
XNt trip RBL nt VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1176 pd=1.42 ps=1.4
XNt2 nt RBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1218 pd=1.4 ps=1.42

* wordline end
XPe1 teb trip VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNe1 teb trip VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPe2 WL_END teb VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNe2 WL_END teb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sense enable nand (shared diffusion split between the devices)
XPa sb trip VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2436 pd=1.12 ps=2.26
XPb sb RD VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2436 pd=1.12 ps=2.26
XNa sb trip n1 VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.294 pd=4.78 ps=2.38
XNb n1 RD VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.294 as=0.609 pd=2.38 ps=4.78

* sense enable driver, strong finger (fast speed only); six stacks for 0.4 ns at ss, extracted
* Enable on VDDL, switch on SAE, so the middle node waits at VDDL; each stack's middle node is
* uncontacted diffusion of its own.
XPl1 ps1 LN VDDL VDDL sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=0.882 as=1.218 pd=0.42 ps=4.78
XPs1 SAE sb ps1 VDDL sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=0.588 as=0 pd=0.28 ps=0
XPl2 ps2 LN VDDL VDDL sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=0.882 as=0.588 pd=0.42 ps=0.28
XPs2 SAE sb ps2 VDDL sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=0.588 as=0 pd=0.28 ps=0
XPl3 ps3 LN VDDL VDDL sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=0.882 as=0.588 pd=0.42 ps=0.28
XPs3 SAE sb ps3 VDDL sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=0.588 as=0 pd=0.28 ps=0
XPl4 ps4 LN VDDL VDDL sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=0.882 as=0.588 pd=0.42 ps=0.28
XPs4 SAE sb ps4 VDDL sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=0.588 as=0 pd=0.28 ps=0
XPl5 ps5 LN VDDL VDDL sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=0.882 as=0.588 pd=0.42 ps=0.28
XPs5 SAE sb ps5 VDDL sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=0.588 as=0 pd=0.28 ps=0
XPl6 ps6 LN VDDL VDDL sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=0.882 as=1.218 pd=0.42 ps=4.78
XPs6 SAE sb ps6 VDDL sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=0.588 as=0 pd=0.28 ps=0
XNs SAE sb ns VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.2646 pd=3.1 ps=0.42
XNl ns LNB VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.2646 as=0.3654 pd=0.42 ps=3.1

* sense enable driver, weak finger: always on; alone in LN (about 1 ns at ff)
XPw SAE sb VDDL VDDL sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNw SAE sb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sae_drv
