* precharge: one column's bitline pull-ups, equaliser and keeper, on the local rail.
* PCB drives the strong finger, PCB_W the weak one; each in one speed only (ctrl holds the
* other high). Both are active low.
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
* keeper: a cross-coupled pair, each side's pull-up gated by the other bitline. It holds the
* side that a write leaves high (the write driver pulls one side only), so that the cell's low
* node cannot discharge it through its access device over a slow LN wordline (design note 15),
* and holds a read's high side at the rail. Off while both sides sit at the rail; it draws no
* precharge charge of its own. W = 1 um: 172 uA from a side at 0 V at fs, 105 C, 1.62 V, against
* a cell's 82 uA read current there; the two balance with the held side near 1.3 V, above the
* cell's trip (a dc run of the two paths at that corner).
XPk1 BL BLB VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29
XPk2 BLB BL VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29
.ends precharge
