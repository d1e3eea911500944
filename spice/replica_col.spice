* replica_col: the replica bitline RBL, 16 replica cells with a real column's load
* Pull-down cells: six in the fast speed (A, A2, B), four on LN reads (A, A2) and two on LN
* writes (A), so that RBL trips later where LN's slower SAE and wordline ramps need it.
* The drawn row of each cell is set by ROLES in layout/replica_col.py, not by this order.
.subckt replica_col RWL LNB RD PCB PCB_W RBL VDDL VSS
* RBL precharge
* The strong finger follows PCB as a real column's does: on the weak finger alone RBL came back
* above sae_drv's trip point too late for the next access.
XPpre RBL PCB_W VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPprs RBL PCB VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* rdl = RD or LNB
XPr1 rn1 RD VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1134 pd=2.26 ps=1.11
XPr2 rdln LNB rn1 VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1134 as=0.2436 pd=1.11 ps=2.26
XNr1 rdln RD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNr2 rdln LNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPr3 rdl rdln VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNr3 rdl rdln VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* replica cells: a bit cell's read path (PA, PD) with its off pull-up as load
* cell 0: group A
XA0 RBL RWL x0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XD0 x0 VDDL VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU0 x0 VDDL VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.20 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
* cell 1: group A
XA1 RBL RWL x1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XD1 x1 VDDL VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU1 x1 VDDL VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.20 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
* cell 2: group A2
XA2 RBL RWL x2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XD2 x2 rdl VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU2 x2 VDDL VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.20 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
* cell 3: group A2
XA3 RBL RWL x3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XD3 x3 rdl VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU3 x3 VDDL VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.20 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
* cell 4: group B
XA4 RBL RWL x4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XD4 x4 LNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU4 x4 VDDL VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.20 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
* cell 5: group B
XA5 RBL RWL x5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XD5 x5 LNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU5 x5 VDDL VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.20 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
* cell 6: load only
XA6 RBL RWL x6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XD6 x6 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU6 x6 VDDL VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.20 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
* cell 7: load only
XA7 RBL RWL x7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XD7 x7 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU7 x7 VDDL VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.20 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
* cell 8: load only
XA8 RBL RWL x8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XD8 x8 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU8 x8 VDDL VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.20 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
* cell 9: load only
XA9 RBL RWL x9 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XD9 x9 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU9 x9 VDDL VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.20 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
* cell 10: load only
XA10 RBL RWL x10 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XD10 x10 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU10 x10 VDDL VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.20 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
* cell 11: load only
XA11 RBL RWL x11 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XD11 x11 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU11 x11 VDDL VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.20 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
* cell 12: load only
XA12 RBL RWL x12 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XD12 x12 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU12 x12 VDDL VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.20 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
* cell 13: load only
XA13 RBL RWL x13 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XD13 x13 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU13 x13 VDDL VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.20 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
* cell 14: load only
XA14 RBL RWL x14 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XD14 x14 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU14 x14 VDDL VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.20 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
* cell 15: load only
XA15 RBL RWL x15 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XD15 x15 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU15 x15 VDDL VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.20 ad=0.0609 as=0.0609 pd=0.71 ps=0.71

* Cp's stand-in, for the rest of a real column's periphery (sense-amplifier input, write-driver
* drains, equaliser and keeper, ~20 fF): a MIM over the cells on metal 3 and 4, so that it adds
* no length to the column. Note that it follows the cap corner, not the junction and gate
* corners of the devices that it stands for.
XCp RBL VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends replica_col
