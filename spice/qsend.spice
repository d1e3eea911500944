* qsend: read data crossing sender at the domain boundary
.subckt qsend QW LN LNB Q_T Q_C VDDL VSS
* both wires leave QW through two matched stages
XI QW qwn VDDL VSS inv_m
XT qwn qtd LN LNB VDDL VSS lndrv
XG QW qwd VDDL VSS tgdly
XC qwd qcd LN LNB VDDL VSS lndrv

* edge setting: two RC sections a wire, sending side (smooth onset, design note 31)
* Small MIMs and long resistors: every read charges them from VDDL.
XRT qtd qtm VSS sky130_fd_pr__res_high_po w=0.35 l=24
XMTm qtm VSS sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
XR2T qtm Q_T VSS sky130_fd_pr__res_high_po w=0.35 l=24
XMT Q_T VSS sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
XRC qcd qcm VSS sky130_fd_pr__res_high_po w=0.35 l=24
XMCm qcm VSS sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
XR2C qcm Q_C VSS sky130_fd_pr__res_high_po w=0.35 l=24
XMC Q_C VSS sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
.ends qsend
