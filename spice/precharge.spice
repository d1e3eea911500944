* precharge: one column's bitline pull-ups and equaliser, on the local rail.
* PCB drives the strong finger (fast speed only; ctrl holds it high in LN). PCB_W drives the
* weak finger, in both speeds. Both are active low.
* Peak current budget: 16 columns restore together after a write (one side of each column
* from 0 V): fast <= ~2.5 mA for precharge of the 4 mA total, LN <= ~0.4 mA of the 0.8 mA.
.subckt precharge BL BLB PCB PCB_W VDDL
* strong: 0.6 um each (about 0.15 mA from 0 V at tt) and a minimum equaliser
XPs1 BL PCB VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XPs2 BLB PCB VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XPeq BL PCB BLB VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* weak: minimum width, L = 1 (about 20 uA from 0 V): restores a written bitline in ~4 ns,
* well inside the LN cycle of 40 ns, at a fifth of the strong finger's peak
XPw1 BL PCB_W VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPw2 BLB PCB_W VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPweq BL PCB_W BLB VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends precharge
