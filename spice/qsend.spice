* qsend: read data crossing sender at the domain boundary
.subckt qsend QW LN LNB Q_T Q_C VDDL VSS
* both wires leave QW through two matched stages
XI QW qwn VDDL VSS inv_m
XT qwn qtd LN LNB VDDL VSS lndrv
XG QW qwd VDDL VSS tgdly
XC qwd qcd LN LNB VDDL VSS lndrv

* edge setting: a poly resistor into a MIM for each wire, on the sending side
* Both wires then share one RC shape whatever the corner; the MIM's charge loops through the
* island, and the interface sees only the stub and one rxinv gate. The MIM is small and the
* resistor long because every read charges it from VDDL.
XRT qtd Q_T VSS sky130_fd_pr__res_high_po w=0.35 l=40
XRC qcd Q_C VSS sky130_fd_pr__res_high_po w=0.35 l=40
XMT Q_T VSS sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
XMC Q_C VSS sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
.ends qsend
