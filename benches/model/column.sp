* column: one column of Cowslip through a write and a read in each speed, blocks on their own supplies
* The read path of benches/bl_diff.sp on an ideal island: senders on the digital supply, the
* boundary's receivers, ctrl, the row decoder with the dummy row, row 0 loaded by a whole row of
* cells, replica_col and sae_drv, one column (16 cells, precharge, write driver, sense amplifier,
* data latch into a qsend) and the SAE load of 15 more sense amplifiers. Each block that an event stands
* for has its own 0 V source from VDDL, so its current is read alone.
* Schedule: fast write of 1 into row 0 at 5 ns, fast read at 15 ns, LN from 22 ns, LN write of 0
* at 30 ns, LN read at 70 ns; WE with each clock rise. The address is 0, held.
Vvss VSS 0 0
Vddl VDDL VSS {vdd}
Vdig vdig 0 {vdig}
Vs_ctl VDDL VDDL_CTL 0
Vs_dec VDDL VDDL_DEC 0
Vs_rep VDDL VDDL_REP 0
Vs_cell VDDL VDDL_CELL 0
Vs_pc VDDL VDDL_PC 0
Vs_sa VDDL VDDL_SA 0

* digital side: clock, WE and LN as sender inputs
Vck sck 0 PWL(0 0 5n 0 5.15n {vdig} 10n {vdig} 10.15n 0 15n 0 15.15n {vdig} 20n {vdig} 20.15n 0
+ 30n 0 30.15n {vdig} 50n {vdig} 50.15n 0 70n 0 70.15n {vdig} 90n {vdig} 90.15n 0)
* WE moves with the clock, as the macro's registers move it: WE ahead of the read's clock raises
* RD before a held write's replica bitline is restored (ss), and SAE fires early.
Vwe swe 0 PWL(0 {vdig} 15n {vdig} 15.15n 0 30n 0 30.15n {vdig} 70n {vdig} 70.15n 0)
Vln sln 0 PWL(0 0 22n 0 22.15n {vdig})
Vz sz 0 0
Vo so1 0 {vdig}
XiL sln lnbd vdig 0 inv_m
XiC sck sckb vdig 0 inv_m
XiW swe sweb vdig 0 inv_m
XiN sln slnb vdig 0 inv_m
XsCT sckb CK_Td sln lnbd vdig 0 lndrv
XsCC sck CK_Cd sln lnbd vdig 0 lndrv
XsWT sweb WE_Td sln lnbd vdig 0 lndrv
XsWC swe WE_Cd sln lnbd vdig 0 lndrv
XsLT slnb LN_Td sln lnbd vdig 0 lndrv
XsLC sln LN_Cd sln lnbd vdig 0 lndrv
XsA0 so1 ATd sln lnbd vdig 0 lndrv
XsA1 sz ACd sln lnbd vdig 0 lndrv
XRCK_T CK_Td CK_Tm 0 sky130_fd_pr__res_high_po w=0.35 l=6
XMCK_Tm CK_Tm 0 sky130_fd_pr__cap_mim_m3_1 w=2.26 l=2.26
XR2CK_T CK_Tm CK_T 0 sky130_fd_pr__res_high_po w=0.35 l=6
XRCK_C CK_Cd CK_Cm 0 sky130_fd_pr__res_high_po w=0.35 l=6
XMCK_Cm CK_Cm 0 sky130_fd_pr__cap_mim_m3_1 w=2.26 l=2.26
XR2CK_C CK_Cm CK_C 0 sky130_fd_pr__res_high_po w=0.35 l=6
XRWE_T WE_Td WE_Tm 0 sky130_fd_pr__res_high_po w=0.35 l=6
XMWE_Tm WE_Tm 0 sky130_fd_pr__cap_mim_m3_1 w=2.26 l=2.26
XR2WE_T WE_Tm WE_T 0 sky130_fd_pr__res_high_po w=0.35 l=6
XRWE_C WE_Cd WE_Cm 0 sky130_fd_pr__res_high_po w=0.35 l=6
XMWE_Cm WE_Cm 0 sky130_fd_pr__cap_mim_m3_1 w=2.26 l=2.26
XR2WE_C WE_Cm WE_C 0 sky130_fd_pr__res_high_po w=0.35 l=6
XRLN_T LN_Td LN_Tm 0 sky130_fd_pr__res_high_po w=0.35 l=6
XMLN_Tm LN_Tm 0 sky130_fd_pr__cap_mim_m3_1 w=2.26 l=2.26
XR2LN_T LN_Tm LN_T 0 sky130_fd_pr__res_high_po w=0.35 l=6
XRLN_C LN_Cd LN_Cm 0 sky130_fd_pr__res_high_po w=0.35 l=6
XMLN_Cm LN_Cm 0 sky130_fd_pr__cap_mim_m3_1 w=2.26 l=2.26
XR2LN_C LN_Cm LN_C 0 sky130_fd_pr__res_high_po w=0.35 l=6
XRAT ATd ATm 0 sky130_fd_pr__res_high_po w=0.35 l=6
XMATm ATm 0 sky130_fd_pr__cap_mim_m3_1 w=2.26 l=2.26
XR2AT ATm AT 0 sky130_fd_pr__res_high_po w=0.35 l=6
XRAC ACd ACm 0 sky130_fd_pr__res_high_po w=0.35 l=6
XMACm ACm 0 sky130_fd_pr__cap_mim_m3_1 w=2.26 l=2.26
XR2AC ACm AC 0 sky130_fd_pr__res_high_po w=0.35 l=6
XM1 CK_T 0 sky130_fd_pr__cap_mim_m3_1 w=2.26 l=2.26
XM2 CK_C 0 sky130_fd_pr__cap_mim_m3_1 w=2.26 l=2.26
XM3 WE_T 0 sky130_fd_pr__cap_mim_m3_1 w=2.26 l=2.26
XM4 WE_C 0 sky130_fd_pr__cap_mim_m3_1 w=2.26 l=2.26
XM5 LN_T 0 sky130_fd_pr__cap_mim_m3_1 w=2.26 l=2.26
XM6 LN_C 0 sky130_fd_pr__cap_mim_m3_1 w=2.26 l=2.26
XM7 AT 0 sky130_fd_pr__cap_mim_m3_1 w=2.26 l=2.26
XM8 AC 0 sky130_fd_pr__cap_mim_m3_1 w=2.26 l=2.26

* boundary receivers and the island distribution
Cx1 CK_T VSS 0.5f
Cx2 CK_C VSS 0.5f
Cx3 WE_T VSS 0.5f
Cx4 WE_C VSS 0.5f
Cx5 LN_T VSS 0.5f
Cx6 LN_C VSS 0.5f
Cx7 AT VSS 0.5f
Cx8 AC VSS 0.5f
XrCK CK_T CK_C CKL_T CKL_C VSS VDDL VDDL VSS xrcv
XrWE WE_T WE_C WEL_T WEL_C VSS VDDL VDDL VSS xrcv
XrLN LN_T LN_C LNL_T LNL_C VSS VDDL VDDL VSS xrcv
XrA AT AC ALT ALC VSS VDDL VDDL VSS xrcv
Cw6 CKL_T VSS 10f
Cw7 CKL_C VSS 10f
Cw8 WEL_T VSS 10f
Cw9 WEL_C VSS 10f
Cw10 LNL_T VSS 10f
Cw11 LNL_C VSS 10f
Cw12 ALT VSS 40f
Cw13 ALC VSS 40f

* control, decoder, replica and sense enable
Xctl CKL_T CKL_C WEL_T WEL_C LNL_T LNL_C WL_END RWL WLEN PCB PCB_W WEP RD LNL LNBL VDDL_CTL VSS ctrl
Xdec ALT ALC ALT ALC ALT ALC ALT ALC WLEN LNL LNBL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL VDDL_DEC VSS row_decoder
Xrep RWL LNBL RD PCB PCB_W RBL VDDL_REP VSS replica_col
Xsae RBL RD LNL LNBL SAE WL_END VDDL_REP VSS sae_drv
Cw1 WLEN VSS 40f
Cw2 PCB VSS 40f
Cw3 PCB_W VSS 40f
Cw4 SAE VSS 40f
Cw5 WEP VSS 40f

* the column
Xpc BL BLB PCB PCB_W VDDL_PC precharge
Xwd BL BLB DT DC WEP VSS write_driver
Xsa BL BLB SAE LNL SO SOB VDDL_SA VSS sense_amp
Xdl SO SOB QW VDDL_SA VSS dout_latch
Cso SO VSS 10f
Csob SOB VSS 10f
Cbl BL VSS 8f
Cblb BLB VSS 8f
Xq QW LNL LNBL QT QC VDDL VSS qsend
CqT QT VSS 0.5f
CqC QC VSS 0.5f

* data onto the write driver: 1 until 23 ns, then 0
Vdd_ sdd VSS PWL(0 {vdd} 23n {vdd} 23.15n 0)
Xdn sdd sdn VDDL VSS inv_m
Xdt sdn DT VDDL VSS inv_m
Xdc sdd DC VDDL VSS inv_m

* column cells; row 0's other 15 cells on bitlines of their own
Xc0 BL BLB WL0 VDDL_CELL VSS bitcell
Xc1 BL BLB WL1 VDDL_CELL VSS bitcell
Xc2 BL BLB WL2 VDDL_CELL VSS bitcell
Xc3 BL BLB WL3 VDDL_CELL VSS bitcell
Xc4 BL BLB WL4 VDDL_CELL VSS bitcell
Xc5 BL BLB WL5 VDDL_CELL VSS bitcell
Xc6 BL BLB WL6 VDDL_CELL VSS bitcell
Xc7 BL BLB WL7 VDDL_CELL VSS bitcell
Xc8 BL BLB WL8 VDDL_CELL VSS bitcell
Xc9 BL BLB WL9 VDDL_CELL VSS bitcell
Xc10 BL BLB WL10 VDDL_CELL VSS bitcell
Xc11 BL BLB WL11 VDDL_CELL VSS bitcell
Xc12 BL BLB WL12 VDDL_CELL VSS bitcell
Xc13 BL BLB WL13 VDDL_CELL VSS bitcell
Xc14 BL BLB WL14 VDDL_CELL VSS bitcell
Xc15 BL BLB WL15 VDDL_CELL VSS bitcell
Vrow RBLX VSS {vdd}
Xr1 RBLX RBLX WL0 VDDL VSS bitcell
Xr2 RBLX RBLX WL0 VDDL VSS bitcell
Xr3 RBLX RBLX WL0 VDDL VSS bitcell
Xr4 RBLX RBLX WL0 VDDL VSS bitcell
Xr5 RBLX RBLX WL0 VDDL VSS bitcell
Xr6 RBLX RBLX WL0 VDDL VSS bitcell
Xr7 RBLX RBLX WL0 VDDL VSS bitcell
Xr8 RBLX RBLX WL0 VDDL VSS bitcell
Xr9 RBLX RBLX WL0 VDDL VSS bitcell
Xr10 RBLX RBLX WL0 VDDL VSS bitcell
Xr11 RBLX RBLX WL0 VDDL VSS bitcell
Xr12 RBLX RBLX WL0 VDDL VSS bitcell
Xr13 RBLX RBLX WL0 VDDL VSS bitcell
Xr14 RBLX RBLX WL0 VDDL VSS bitcell
Xr15 RBLX RBLX WL0 VDDL VSS bitcell

* the other 15 sense amplifiers' SAE-gated devices at rest, as in benches/sae_drv_delay.sp
XMt15 TL15 SAE VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=15
XMin15 VDDL VDDL TL15 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=30
XMs15 VDDL SAE VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=30
XMd15 VDDL SAE VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=30

.ic v(xc0.q)=0 v(xc0.qb)={vdd}
.ic v(xc1.q)={vdd} v(xc1.qb)=0 v(xc2.q)={vdd} v(xc2.qb)=0 v(xc3.q)={vdd} v(xc3.qb)=0 v(xc4.q)={vdd} v(xc4.qb)=0 v(xc5.q)={vdd} v(xc5.qb)=0 v(xc6.q)={vdd} v(xc6.qb)=0 v(xc7.q)={vdd} v(xc7.qb)=0 v(xc8.q)={vdd} v(xc8.qb)=0 v(xc9.q)={vdd} v(xc9.qb)=0 v(xc10.q)={vdd} v(xc10.qb)=0 v(xc11.q)={vdd} v(xc11.qb)=0 v(xc12.q)={vdd} v(xc12.qb)=0 v(xc13.q)={vdd} v(xc13.qb)=0 v(xc14.q)={vdd} v(xc14.qb)=0 v(xc15.q)={vdd} v(xc15.qb)=0
.ic v(xr1.q)=0 v(xr1.qb)={vdd} v(xr2.q)=0 v(xr2.qb)={vdd} v(xr3.q)=0 v(xr3.qb)={vdd} v(xr4.q)=0 v(xr4.qb)={vdd} v(xr5.q)=0 v(xr5.qb)={vdd} v(xr6.q)=0 v(xr6.qb)={vdd} v(xr7.q)=0 v(xr7.qb)={vdd} v(xr8.q)=0 v(xr8.qb)={vdd} v(xr9.q)=0 v(xr9.qb)={vdd} v(xr10.q)=0 v(xr10.qb)={vdd} v(xr11.q)=0 v(xr11.qb)={vdd} v(xr12.q)=0 v(xr12.qb)={vdd} v(xr13.q)=0 v(xr13.qb)={vdd} v(xr14.q)=0 v(xr14.qb)={vdd} v(xr15.q)=0 v(xr15.qb)={vdd}
.ic v(xrck.o)=0 v(xrck.ob)={vdd} v(xrwe.o)={vdd} v(xrwe.ob)=0 v(xrln.o)=0 v(xrln.ob)={vdd} v(xra.o)=0 v(xra.ob)={vdd}
.ic v(xctl.act)=0 v(xctl.actb)={vdd} v(xctl.ck)=0 v(xctl.ckb)={vdd}
.ic v(xdl.ql)=0 v(xdl.qlb)={vdd}
.tran 5p 110n 0 10p
.control
set num_threads=1
save v(sck) v(wl0) v(sae) v(bl) v(blb) v(qw) v(xc0.q) i(vs_ctl) i(vs_dec) i(vs_rep) i(vs_cell) i(vs_pc) i(vs_sa)
run
set wr_singlescale
set wr_vecnames
linearize
wrdata column.txt v(sck) v(wl0) v(sae) v(bl) v(blb) v(qw) v(xc0.q) i(vs_ctl) i(vs_dec) i(vs_rep) i(vs_cell) i(vs_pc) i(vs_sa)
.endc
.end
