* replica_col: the replica bitline RBL. 16 replica cells on a bitline loaded as a real one;
* k of them hold a 0 and are opened by RWL (the dummy row 17's wordline), so RBL falls about
* k times faster than a real bitline read by one cell. sae_drv trips at ~1.0 V: the real
* bitlines have then split by about (VDDL - 1.0 V) / k, plus what the trip chain adds.
* Fast speed: k = 6 (groups A, A2 and B). LN: k = 4 on reads (A and A2), since LN's slower SAE
* and WL ramps are matched by a longer wait, and k = 2 on LN writes (A): WL_END ends the write
* too, and with four cells an LN write ended about 1 ns after the wordline crossed half the rail
* at fs; the longer write did not cure that corner, whose cause is the write driver's floating
* side (design notes, note 15); it stays, and only lengthens LN writes.
* Each replica cell is the read path of a bit cell (PA, PD with its gate high) and the
* cell's off pull-up as load; its storage node is held at 0 by the on PD.
.subckt replica_col RWL LNB RD PCB PCB_W RBL VDDL VSS
* RBL precharge: weak (minimum width, L = 0.5), on with PCB_W in both speeds, and strong in
* the fast speed as a real column's (PCB): WL_END falls, and the next access may start, only
* once RBL is back above sae_drv's trip point; on the weak finger alone that took about 3.5 ns
* at tt and over 6 ns at ss, which held the next edge's access back (design notes, note 12)
XPpre RBL PCB_W VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPprs RBL PCB VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* rdl = RD or LNB (a nor and an inverter, minimum devices): group A2's PD gates
XPr1 rn1 RD VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1134 pd=2.26 ps=1.11
XPr2 rdln LNB rn1 VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1134 as=0.2436 pd=1.11 ps=2.26
XNr1 rdln RD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNr2 rdln LNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPr3 rdl rdln VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNr3 rdl rdln VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* replica cell 0: group A: discharges in both speeds
XA0 RBL RWL x0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XD0 x0 VDDL VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU0 x0 VDDL VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.20 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
* replica cell 1: group A: discharges in both speeds
XA1 RBL RWL x1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XD1 x1 VDDL VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU1 x1 VDDL VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.20 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
* replica cell 2: group A2: discharges in the fast speed and on LN reads (PD gate on rdl)
XA2 RBL RWL x2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XD2 x2 rdl VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU2 x2 VDDL VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.20 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
* replica cell 3: group A2: discharges in the fast speed and on LN reads (PD gate on rdl)
XA3 RBL RWL x3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XD3 x3 rdl VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU3 x3 VDDL VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.20 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
* replica cell 4: group B: discharges in the fast speed only (PD gate on LNB)
XA4 RBL RWL x4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XD4 x4 LNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU4 x4 VDDL VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.20 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
* replica cell 5: group B: discharges in the fast speed only (PD gate on LNB)
XA5 RBL RWL x5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XD5 x5 LNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU5 x5 VDDL VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.20 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
* replica cell 6: load only: PD off, so it holds RBL as an unselected cell does
XA6 RBL RWL x6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XD6 x6 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU6 x6 VDDL VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.20 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
* replica cell 7: load only: PD off, so it holds RBL as an unselected cell does
XA7 RBL RWL x7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XD7 x7 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU7 x7 VDDL VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.20 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
* replica cell 8: load only: PD off, so it holds RBL as an unselected cell does
XA8 RBL RWL x8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XD8 x8 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU8 x8 VDDL VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.20 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
* replica cell 9: load only: PD off, so it holds RBL as an unselected cell does
XA9 RBL RWL x9 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XD9 x9 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU9 x9 VDDL VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.20 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
* replica cell 10: load only: PD off, so it holds RBL as an unselected cell does
XA10 RBL RWL x10 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XD10 x10 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU10 x10 VDDL VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.20 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
* replica cell 11: load only: PD off, so it holds RBL as an unselected cell does
XA11 RBL RWL x11 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XD11 x11 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU11 x11 VDDL VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.20 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
* replica cell 12: load only: PD off, so it holds RBL as an unselected cell does
XA12 RBL RWL x12 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XD12 x12 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU12 x12 VDDL VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.20 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
* replica cell 13: load only: PD off, so it holds RBL as an unselected cell does
XA13 RBL RWL x13 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XD13 x13 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU13 x13 VDDL VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.20 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
* replica cell 14: load only: PD off, so it holds RBL as an unselected cell does
XA14 RBL RWL x14 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XD14 x14 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU14 x14 VDDL VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.20 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
* replica cell 15: load only: PD off, so it holds RBL as an unselected cell does
XA15 RBL RWL x15 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XD15 x15 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU15 x15 VDDL VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.20 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
* estimated loads of a real column: bitline wire over 16 cells (~8 fF) and the column's
* periphery (sense-amplifier input gate, precharge and write-driver drains, ~20 fF)
Cw RBL VSS 8f
Cp RBL VSS 20f
.ends replica_col
