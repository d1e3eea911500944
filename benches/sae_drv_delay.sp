* sae_drv_delay: replica trip to SAE and to WL_END, SAE on its 16 sense amplifiers
* The loads and the RBL driver are kit devices written here, because signoff simulates a
* bench only on drawn cells. The block has its own VDDL source (Vblock) so that sae_peak_ua
* is its current alone.
Vddl VDDL 0 {vdd}
Vblock VDDL VDDL_B 0
Vss VSS 0 0
Vrd RD 0 {vdd}
* fast speed; the low-noise run below swaps LN and LNB
Vln LN 0 0
Vlnb LNB 0 {vdd}

* replica bitline, fast read
* RBL is pulled down as in replica_col's fast read, written here in kit devices: the dummy
* row's driver and loads on RWL as in benches/replica_col_fall.sp, six pull-down cells and ten
* load cells on RBL, the precharge off, its MIM, and its extracted wire as two small MIMs (4.4 fF
* to RWL, 5 fF to VSS).
* The column is copied rather than stood in for by one nfet on a capacitor, because RBL's slope
* under the trip stage's gate must follow the replica's.
Vhi HI 0 {vdd}
Vlo LO 0 0
Vpc PCB 0 pwl(0 0 0.3n 0 0.35n {vdd})
Vin WLB 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)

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

.subckt rwl_load RWL VP VN
XL0 VN RWL VN VN sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 m=16
XQp q RWL VP VP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XQn q RWL VN VN sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends rwl_load

Xdrv WLB RWL LO HI VDDL VSS rwl_driver
Xrwl RWL VDDL VSS rwl_load
XPpw RBL PCB VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPps RBL PCB VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XAp RBL RWL cp VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 m=6
XDp cp VDDL VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6
XUp cp VDDL VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.20 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 m=6
XAl RBL RWL cl VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 m=10
XDl cl VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=10
XUl cl VDDL VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.20 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 m=10
XCp RBL VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCw RBL VSS sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XCc RBL RWL sky130_fd_pr__cap_mim_m3_1 w=1.33 l=1.33

Xdut RBL RD LN LNB SAE WL_END VDDL_B VSS sae_drv

* wordline end load: one minimum inverter
XPw wlb WL_END VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNw wlb WL_END VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SAE line: 40 fF of wire
XCs SAE VSS sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32

* 16 sense amplifiers, their SAE-gated devices at rest
* Tail: its drain TL sits at VDDL less a threshold, held there by the input pair with BL,
* BLB and DP, DN at VDDL, so the pair is kept to set TL and its Miller charge.
XMt TL SAE VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=16
XMin VDDL VDDL TL VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=32
* reset switches to SO, SOB (short) and to DP, DN (1 um), every terminal at VDDL
XMs VDDL SAE VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
XMd VDDL SAE VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32

* trip point: a second block on a slow dc sweep of its RBL
Vdc RBL_DC 0 {vdd}
Xtrip RBL_DC RD LN LNB sae_dc wl_dc VDDL VSS sae_drv

.tran 2p 3n
.csparam vhalf = {0.5*vdd}
.csparam v90 = {0.9*vdd}
.csparam v10 = {0.1*vdd}
.csparam vtop = {vdd}
.control
set num_threads=1
save v(RBL) v(SAE) v(WL_END) i(Vblock) v(xtrip.trip)
run
meas tran t_rbl when v(RBL)=1.0 fall=1
meas tran t_rbl_90 when v(RBL)=$&v90 fall=1
meas tran t_rbl_10 when v(RBL)=$&v10 fall=1
meas tran t_sae when v(SAE)=$&vhalf rise=1
meas tran t_sae_90 when v(SAE)=$&v90 rise=1
meas tran t_wl_end when v(WL_END)=$&vhalf rise=1
let t_end = t_sae_90 + 0.2e-9
meas tran i_peak max i(Vblock) from=$&t_rbl_90 to=$&t_end
let sae_delay_ns = (t_sae - t_rbl) * 1e9
let wl_end_delay_ns = (t_wl_end - t_rbl) * 1e9
let rbl_fall_ns = (t_rbl_10 - t_rbl_90) * 1e9
let sae_peak_ua = i_peak * 1e6
print sae_delay_ns wl_end_delay_ns rbl_fall_ns sae_peak_ua

* low-noise speed
* sae_peak_ln_ua is taken from SAE's 10 % to its 90 % crossing. event_peak_ln_ua spans the
* fast run's window, so it also holds the trip stage, the nand and WL_END switching.
alter @vln[dc] = vtop
alter @vlnb[dc] = 0
tran 2p 8n
meas tran t_rbl_ln when v(RBL)=1.0 fall=1
meas tran t_rbl_90_ln when v(RBL)=$&v90 fall=1
meas tran t_sae_ln when v(SAE)=$&vhalf rise=1
meas tran t_sae_10_ln when v(SAE)=$&v10 rise=1
meas tran t_sae_90_ln when v(SAE)=$&v90 rise=1
let t_end_ln = t_sae_90_ln + 0.2e-9
meas tran i_rise_ln max i(Vblock) from=$&t_sae_10_ln to=$&t_sae_90_ln
meas tran i_event_ln max i(Vblock) from=$&t_rbl_90_ln to=$&t_end_ln
let sae_ln_ns = (t_sae_ln - t_rbl_ln) * 1e9
let sae_rise_ln_ns = (t_sae_90_ln - t_sae_10_ln) * 1e9
let sae_peak_ln_ua = i_rise_ln * 1e6
let event_peak_ln_ua = i_event_ln * 1e6
print sae_ln_ns sae_rise_ln_ns sae_peak_ln_ua event_peak_ln_ua

alter @vln[dc] = 0
alter @vlnb[dc] = vtop

dc Vdc 0 $&vtop 1m
meas dc trip_v when v(xtrip.trip)=$&vhalf
print trip_v
.endc
.end
