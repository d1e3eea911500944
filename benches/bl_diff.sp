* bl_diff: bitline split at sense enable, the weak read, fast then low-noise speed.
* The read path of Cowslip with its own timing: rsb_rail, ctrl, the row decoder with the dummy
* row 17 and row 0 (its wordline loaded by a whole row of 16 cells), one column (16 cells,
* precharge, write driver, sense amplifier and data latch), replica_col and sae_drv. Every
* other wordline is decoded and held low. Row 0's cell holds 0 (BL discharges); the 15 other
* cells of the column hold 1, so their leakage pulls BLB down: the weak case.
* ctrl's crossed inputs come from lndrv senders on the digital supply through the boundary's
* receivers, as in the macro. The address is 0 (A_T low, A_C high), held.
* Prints dv_mv (fast read) and dv_ln_mv (LN read): BLB - BL when SAE crosses half the rail, and
* read_errors (the latch must read 0 both times).
.include ../spice/array.spice
.include inc/package.inc
.param vdd=1.8 vdig=1.8
Vbvdd bvdd 0 {vdd}
Xpv bvdd VDD package
Xpg 0 VSS package
Xrail VDD VDDL VSS rsb_rail
Vdig vdig 0 {vdig}
* stimulus: clock high at 4 ns (fast read, LN = 0), LN set at 17 ns, clock high at 32 ns (LN read)
Vck sck 0 PWL(0 0 4n 0 4.15n {vdig} 9n {vdig} 9.15n 0 32n 0 32.15n {vdig} 42n {vdig} 42.15n 0)
Vln sln 0 PWL(0 0 17n 0 17.15n {vdig})
Vz sz 0 0
Vo so1 0 {vdig}
* sender fingers: the interface's LN register drives them; here the stimulus LN
XiL sln lnbd vdig 0 inv_m
XsCT sckb CK_Td sln lnbd vdig 0 lndrv
XRCK_T CK_Td CK_Tm 0 sky130_fd_pr__res_high_po w=0.35 l=6
XMCK_Tm CK_Tm 0 sky130_fd_pr__cap_mim_m3_1 w=2.26 l=2.26
XR2CK_T CK_Tm CK_T 0 sky130_fd_pr__res_high_po w=0.35 l=6
XsCC sck CK_Cd sln lnbd vdig 0 lndrv
XRCK_C CK_Cd CK_Cm 0 sky130_fd_pr__res_high_po w=0.35 l=6
XMCK_Cm CK_Cm 0 sky130_fd_pr__cap_mim_m3_1 w=2.26 l=2.26
XR2CK_C CK_Cm CK_C 0 sky130_fd_pr__res_high_po w=0.35 l=6
XiC sck sckb vdig 0 inv_m
XsWT so1 WE_Td sln lnbd vdig 0 lndrv
XRWE_T WE_Td WE_Tm 0 sky130_fd_pr__res_high_po w=0.35 l=6
XMWE_Tm WE_Tm 0 sky130_fd_pr__cap_mim_m3_1 w=2.26 l=2.26
XR2WE_T WE_Tm WE_T 0 sky130_fd_pr__res_high_po w=0.35 l=6
XsWC sz WE_Cd sln lnbd vdig 0 lndrv
XRWE_C WE_Cd WE_Cm 0 sky130_fd_pr__res_high_po w=0.35 l=6
XMWE_Cm WE_Cm 0 sky130_fd_pr__cap_mim_m3_1 w=2.26 l=2.26
XR2WE_C WE_Cm WE_C 0 sky130_fd_pr__res_high_po w=0.35 l=6
XsLT slnb LN_Td sln lnbd vdig 0 lndrv
XRLN_T LN_Td LN_Tm 0 sky130_fd_pr__res_high_po w=0.35 l=6
XMLN_Tm LN_Tm 0 sky130_fd_pr__cap_mim_m3_1 w=2.26 l=2.26
XR2LN_T LN_Tm LN_T 0 sky130_fd_pr__res_high_po w=0.35 l=6
XsLC sln LN_Cd sln lnbd vdig 0 lndrv
XRLN_C LN_Cd LN_Cm 0 sky130_fd_pr__res_high_po w=0.35 l=6
XMLN_Cm LN_Cm 0 sky130_fd_pr__cap_mim_m3_1 w=2.26 l=2.26
XR2LN_C LN_Cm LN_C 0 sky130_fd_pr__res_high_po w=0.35 l=6
XiN sln slnb vdig 0 inv_m
XsA0 so1 ATd sln lnbd vdig 0 lndrv
XRAT ATd ATm 0 sky130_fd_pr__res_high_po w=0.35 l=6
XMATm ATm 0 sky130_fd_pr__cap_mim_m3_1 w=2.26 l=2.26
XR2AT ATm AT 0 sky130_fd_pr__res_high_po w=0.35 l=6
XsA1 sz ACd sln lnbd vdig 0 lndrv
XRAC ACd ACm 0 sky130_fd_pr__res_high_po w=0.35 l=6
XMACm ACm 0 sky130_fd_pr__cap_mim_m3_1 w=2.26 l=2.26
XR2AC ACm AC 0 sky130_fd_pr__res_high_po w=0.35 l=6
* the senders' last edge-setting MIMs (the two-section ladders are beside each sender) and the stubs
XM1 CK_T 0 sky130_fd_pr__cap_mim_m3_1 w=2.26 l=2.26
XM2 CK_C 0 sky130_fd_pr__cap_mim_m3_1 w=2.26 l=2.26
XM3 WE_T 0 sky130_fd_pr__cap_mim_m3_1 w=2.26 l=2.26
XM4 WE_C 0 sky130_fd_pr__cap_mim_m3_1 w=2.26 l=2.26
XM5 LN_T 0 sky130_fd_pr__cap_mim_m3_1 w=2.26 l=2.26
XM6 LN_C 0 sky130_fd_pr__cap_mim_m3_1 w=2.26 l=2.26
XM7 AT 0 sky130_fd_pr__cap_mim_m3_1 w=2.26 l=2.26
XM8 AC 0 sky130_fd_pr__cap_mim_m3_1 w=2.26 l=2.26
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
Xctl CKL_T CKL_C WEL_T WEL_C LNL_T LNL_C WL_END RWL WLEN PCB PCB_W WEP RD LNL LNBL VDDL VSS ctrl
Xdec ALT ALC ALT ALC ALT ALC ALT ALC WLEN LNL LNBL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL VDDL VSS row_decoder
Xrep RWL LNBL RD PCB PCB_W RBL VDDL VSS replica_col
Xsae RBL RD LNL LNBL SAE WL_END VDDL VSS sae_drv
Xpc BL BLB PCB PCB_W VDDL precharge
Xwd BL BLB DT DC WEP VSS write_driver
Xdt sz DT VDDL VSS inv_m
Xdc so1 DC VDDL VSS inv_m
Xsa BL BLB SAE LNL SO SOB VDDL VSS sense_amp
Xdl SO SOB QW VDDL VSS dout_latch
Cso SO VSS 10f
Csob SOB VSS 10f
Cw1 WLEN VSS 40f
Cw2 PCB VSS 40f
Cw3 PCB_W VSS 40f
Cw4 SAE VSS 40f
Cw5 WEP VSS 40f
Cbl BL VSS 8f
Cblb BLB VSS 8f
Xc0 BL BLB WL0 VDDL VSS bitcell
Xc1 BL BLB WL1 VDDL VSS bitcell
Xc2 BL BLB WL2 VDDL VSS bitcell
Xc3 BL BLB WL3 VDDL VSS bitcell
Xc4 BL BLB WL4 VDDL VSS bitcell
Xc5 BL BLB WL5 VDDL VSS bitcell
Xc6 BL BLB WL6 VDDL VSS bitcell
Xc7 BL BLB WL7 VDDL VSS bitcell
Xc8 BL BLB WL8 VDDL VSS bitcell
Xc9 BL BLB WL9 VDDL VSS bitcell
Xc10 BL BLB WL10 VDDL VSS bitcell
Xc11 BL BLB WL11 VDDL VSS bitcell
Xc12 BL BLB WL12 VDDL VSS bitcell
Xc13 BL BLB WL13 VDDL VSS bitcell
Xc14 BL BLB WL14 VDDL VSS bitcell
Xc15 BL BLB WL15 VDDL VSS bitcell
Xr1 VDDL VDDL WL0 VDDL VSS bitcell
Xr2 VDDL VDDL WL0 VDDL VSS bitcell
Xr3 VDDL VDDL WL0 VDDL VSS bitcell
Xr4 VDDL VDDL WL0 VDDL VSS bitcell
Xr5 VDDL VDDL WL0 VDDL VSS bitcell
Xr6 VDDL VDDL WL0 VDDL VSS bitcell
Xr7 VDDL VDDL WL0 VDDL VSS bitcell
Xr8 VDDL VDDL WL0 VDDL VSS bitcell
Xr9 VDDL VDDL WL0 VDDL VSS bitcell
Xr10 VDDL VDDL WL0 VDDL VSS bitcell
Xr11 VDDL VDDL WL0 VDDL VSS bitcell
Xr12 VDDL VDDL WL0 VDDL VSS bitcell
Xr13 VDDL VDDL WL0 VDDL VSS bitcell
Xr14 VDDL VDDL WL0 VDDL VSS bitcell
Xr15 VDDL VDDL WL0 VDDL VSS bitcell
.include inc/preset_bl_diff.inc
* bypass: every figure within 0.4 % at tt, ss and ff, 20 % less CPU (design note 38)
.options bypass=1
.tran 10p 52n 0 50p
.csparam vhalf = {0.5*vdd}
.control
set num_threads=1
save v(SAE) v(BL) v(BLB) v(xdl.ql) v(VDDL)
run
meas tran t_sae1 when v(SAE)=$&vhalf rise=1
meas tran bl1 find v(BL) when v(SAE)=$&vhalf rise=1
meas tran blb1 find v(BLB) when v(SAE)=$&vhalf rise=1
meas tran t_sae2 when v(SAE)=$&vhalf rise=2
meas tran bl2 find v(BL) when v(SAE)=$&vhalf rise=2
meas tran blb2 find v(BLB) when v(SAE)=$&vhalf rise=2
meas tran q1 find v(xdl.ql) at=16n
meas tran q2 find v(xdl.ql) at=51n
meas tran vl find v(VDDL) at=51n
* the latch must read 0 after each read, and SAE must fire once in each window
let read_errors = (q1 gt vl/2) + (q2 gt vl/2) + (t_sae1 gt 14n) + (t_sae2 lt 32n)
let dv_mv = (blb1 - bl1) * 1000
let dv_ln_mv = (blb2 - bl2) * 1000
print read_errors dv_mv dv_ln_mv
.endc
.end
