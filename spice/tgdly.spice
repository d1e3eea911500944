* tgdly: an always-on transmission gate, the non-inverting delay of a crossing pair's
* complement side. A pair's true wire is launched through an inverter and an lndrv, its
* complement through this gate and an lndrv: both sides then leave the same node after two
* stages, so the charge that the two wires put into VSS cancels within the edge instead of
* after one inverter's skew (design notes, note 11). Its on-resistance (about 4 kOhm at tt)
* into one lndrv input (about 5 fF) matches the delay of a kit inv_1 stage into the same load.
.subckt tgdly A Y VP VN
XN A VP Y VN sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP A VN Y VP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tgdly
