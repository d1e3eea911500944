* sa_timing: decision time, reset and evaluation current of one sense_amp, fast and LN
*
* Two copies of the sense amplifier with their macro loads, each on its own VDDL source so its
* current is read alone: one in the fast speed (LN = 0, SAE edges ~0.1 ns through an inverter
* of kit devices), one in the low-noise speed (LN = 1, SAE edges ~1 ns through a long-channel
* inverter). The input is the weakest read: BL at the precharge level, BLB 100 mV below, on
* 35 fF bitlines held through 20 kOhm. Typical models, no mismatch; run with plain ngspice
* from tests/test_sa_offset.py.
* Figures (times in ps, currents in uA, levels in V, charge in fC):
*   sae_rise_*_ps   SAE 20% to 80%
*   t_decide_*_ps   SAE at 50% rising to SOB at 50% falling
*   so_min_*        lowest level of SO, the output that must stay high
*   i_eval_*_ua     peak current from VDDL while SAE rises and the latch resolves
*   i_reset_*_ua    peak current from VDDL from 0.3 ns before SAE falls to the end
*   sob_rst_*_mv    VDDL minus SOB at 4 ns (fast) or 20 ns (LN) after SAE falls
*   q_reset_*_fc    charge from VDDL over the reset
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/sense_amp.spice
.param vdd=1.8
.option noinit

.subckt sa_nand2_load A B Y VP VN
XP1 Y A VP VP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 Y B VP VP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1 Y A m VN sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XN2 m B VN VN sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Cy Y VN 2f
.ends sa_nand2_load

* common to both copies: the load supply and the bitline sources
Vld vld 0 dc {vdd}
Vbl blx 0 dc {vdd}
Vblb blbx 0 dc {vdd-0.1}

* fast: SAE high from 1 ns to 3 ns
Vsaf vsaf 0 dc {vdd}
Vlnf lnf 0 dc 0
Rblf blx blf 20k
Rblbf blbx blbf 20k
Cblf blf 0 35f
Cblbf blbf 0 35f
Vinf sinf 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 3n 0 3.05n {vdd})
XPf saef sinf vld vld sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNf saef sinf 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Csaef saef 0 3f
Xsaf blf blbf saef lnf sof sobf vsaf 0 sense_amp
Csof sof 0 3f
Csobf sobf 0 3f
Xlsof sof vld qsof vld 0 sa_nand2_load
Xlsobf sobf vld qsobf vld 0 sa_nand2_load

* LN: SAE high from 1 ns to 5 ns
Vsal vsal 0 dc {vdd}
Vlnl lnl 0 dc {vdd}
Rbll blx bll 20k
Rblbl blbx blbl 20k
Cbll bll 0 35f
Cblbl blbl 0 35f
Vinl sinl 0 pwl(0 {vdd} 1n {vdd} 1.6n 0 5n 0 5.6n {vdd})
XPl sael sinl vld vld sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNl sael sinl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Csael sael 0 3f
Xsal bll blbl sael lnl sol sobl vsal 0 sense_amp
Csol sol 0 3f
Csobl sobl 0 3f
Xlsol sol vld qsol vld 0 sa_nand2_load
Xlsobl sobl vld qsobl vld 0 sa_nand2_load

.control
set num_threads=1
tran 2p 30n
let isaf = -i(vsaf)
let isal = -i(vsal)
meas tran rf20 when v(saef)=0.36 rise=1
meas tran rf80 when v(saef)=1.44 rise=1
meas tran rf50 when v(saef)=0.9 rise=1
meas tran ff50 when v(saef)=0.9 fall=1
meas tran tdf when v(sobf)=0.9 fall=1
meas tran rl20 when v(sael)=0.36 rise=1
meas tran rl80 when v(sael)=1.44 rise=1
meas tran rl50 when v(sael)=0.9 rise=1
meas tran fl50 when v(sael)=0.9 fall=1
meas tran tdl when v(sobl)=0.9 fall=1
let sae_rise_fast_ps = (rf80 - rf20) * 1e12
let sae_rise_ln_ps = (rl80 - rl20) * 1e12
let t_decide_fast_ps = (tdf - rf50) * 1e12
let t_decide_ln_ps = (tdl - rl50) * 1e12
let tfa = ff50 - 0.3n
let tfb = ff50 + 4n
let tla = fl50 - 0.3n
let tlb = fl50 + 20n
meas tran so_min_fast min v(sof) from=0.5n to=tfa
meas tran so_min_ln min v(sol) from=0.5n to=tla
meas tran ief max isaf from=0.5n to=tfa
meas tran irf max isaf from=tfa to=tfb
meas tran iel max isal from=0.5n to=tla
meas tran irl max isal from=tla to=tlb
meas tran sobf_end find v(sobf) at=tfb
meas tran sobl_end find v(sobl) at=tlb
meas tran qrf integ isaf from=tfa to=tfb
meas tran qrl integ isal from=tla to=tlb
let i_eval_fast_ua = ief * 1e6
let i_reset_fast_ua = irf * 1e6
let i_eval_ln_ua = iel * 1e6
let i_reset_ln_ua = irl * 1e6
let rail = v(vsaf)[0]
let sob_rst_fast_mv = (rail - sobf_end) * 1000
let sob_rst_ln_mv = (rail - sobl_end) * 1000
let q_reset_fast_fc = qrf * 1e15
let q_reset_ln_fc = qrl * 1e15
print sae_rise_fast_ps sae_rise_ln_ps t_decide_fast_ps t_decide_ln_ps
print so_min_fast so_min_ln
print i_eval_fast_ua i_reset_fast_ua i_eval_ln_ua i_reset_ln_ua
print sob_rst_fast_mv sob_rst_ln_mv q_reset_fast_fc q_reset_ln_fc
.endc
.end
