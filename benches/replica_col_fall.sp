* replica_col: RBL's fall after RWL rises, fast read and LN read
* RWL has the dummy row's driver and loads as in row_decoder. Its lndrv is copied here in kit
* devices, because signoff simulates a bench only on drawn cells. Each figure runs from RWL at
* half the rail to RBL at 1.0 V (sae_drv's trip point); in LN the driver's weak finger makes a
* slow RWL ramp, and RBL can cross before RWL's mid-point (a negative figure).
.param vdd=1.8
Vddl VDDL 0 {vdd}
Vss VSS 0 0
Vhi HI 0 {vdd}
Vlo LO 0 0
* precharge off at 1 ns, RWL's driver input falls at 2 ns
Vpc PC 0 PWL(0 0 1n 0 1.05n {vdd})
Vin WLB 0 PWL(0 {vdd} 2n {vdd} 2.1n 0)

* lndrv
.subckt rwl_driver IN OUT LN LNB VP VN
XPs OUT IN ps VP sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.1701 pd=3.1 ps=1.53
XPe ps LN VP VP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.1701 as=0.3654 pd=1.53 ps=3.1
XNs OUT IN ns VN sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0567 pd=1.42 ps=0.69
XNe ns LNB VN VN sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0567 as=0.1218 pd=0.69 ps=1.42
XPw OUT IN pw VP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0567 pd=1.42 ps=0.69
XPl pw VN VP VP sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.0567 as=0.1218 pd=0.69 ps=1.42
XNw OUT IN nw VN sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0567 pd=1.42 ps=0.69
XNl nw VP VN VN sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.0567 as=0.1218 pd=0.69 ps=1.42
.ends rwl_driver

* RWL's other loads: 16 access gates of the dummy row, ctrl's inv_m
.subckt rwl_load RWL VP VN
XL0 VN RWL VN VN sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 m=16
XQp q RWL VP VP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XQn q RWL VN VN sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends rwl_load

* sae_drv's trip stage
.subckt rbl_load RBL VP VN
XPt trip RBL VP VP sky130_fd_pr__pfet_01v8_lvt w=4.2 l=0.35 ad=0.588 as=1.218 pd=4.76 ps=9.56
XNt trip RBL nt VN sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1176 pd=1.42 ps=1.4
XNt2 nt RBL VN VN sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1218 pd=1.4 ps=1.42
.ends rbl_load

* fast read: LNB = 1, RD = 1
Xdf WLB RWL_F LO HI VDDL VSS rwl_driver
Xlf RWL_F VDDL VSS rwl_load
Xfast RWL_F HI HI PC PC RBL_F VDDL VSS replica_col
Xtf RBL_F VDDL VSS rbl_load

* LN read: LNB = 0, RD = 1
Xdl WLB RWL_L HI LO VDDL VSS rwl_driver
Xll RWL_L VDDL VSS rwl_load
Xln RWL_L LO HI PC PC RBL_L VDDL VSS replica_col
Xtl RBL_L VDDL VSS rbl_load

.tran 2p 8n
.csparam vhalf = {0.5*vdd}
.control
set num_threads=1
save v(RWL_F) v(RBL_F) v(RWL_L) v(RBL_L)
run
meas tran t_rwl_f when v(RWL_F)=$&vhalf rise=1
meas tran t_rbl_f when v(RBL_F)=1.0 fall=1
meas tran t_rwl_l when v(RWL_L)=$&vhalf rise=1
meas tran t_rbl_l when v(RBL_L)=1.0 fall=1
let rbl_fall_ns = (t_rbl_f - t_rwl_f) * 1e9
let rbl_fall_ln_ns = (t_rbl_l - t_rwl_l) * 1e9
print rbl_fall_ns rbl_fall_ln_ns
.endc
.end
