* startup: Cowslip from a supply ramp. VDD and VDIG rise from 0 V over 1 us with the clock held
* low; ctrl is forced active at the start (.ic on its latch), the worst start: RBL starts at
* 0 V, so WL_END must reset the one-shot and precharge must bring RBL up (design review DR-8).
* After 40 ns of idle, a write of word 3 (A5A5) and its read. benches/startup_post.py prints
* settle_ns (end of the ramp to VDDL within 10 mV of its settled level) and pass = 1 only when
* ctrl is idle and RBL high at the end of the ramp, every data latch sits near a rail, row 3
* pulsed once per access and no other row pulsed, and the read returned A5A5.
.include ../spice/array.spice
.include ../spice/cowslip.spice
.include inc/harness.inc
.include inc/stim_startup.inc
.param vdd=1.8 vdig=1.8
Vbvdd bvdd 0 PWL(0 0 1u {vdd})
Vbvdig VDIG 0 PWL(0 0 1u {vdig})
.ic v(xdut.xctl.act)={vdd} v(xdut.xctl.actb)=0
.tran 10p 1.075u 0 1n
.control
set num_threads=1
save v(vdig) v(bvdd) v(xdut.vddl) v(clk) v(xdut.wlen) v(xdut.rbl) v(xdut.xctl.act)
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
save v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
save v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7)
save v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
save v(xdut.xdl0.ql) v(xdut.xdl1.ql) v(xdut.xdl2.ql) v(xdut.xdl3.ql) v(xdut.xdl4.ql) v(xdut.xdl5.ql) v(xdut.xdl6.ql) v(xdut.xdl7.ql)
save v(xdut.xdl8.ql) v(xdut.xdl9.ql) v(xdut.xdl10.ql) v(xdut.xdl11.ql) v(xdut.xdl12.ql) v(xdut.xdl13.ql) v(xdut.xdl14.ql) v(xdut.xdl15.ql)
run
set wr_singlescale
set wr_vecnames
linearize
wrdata startup.txt v(vdig) v(bvdd) v(xdut.vddl) v(clk) v(xdut.wlen) v(xdut.rbl) v(xdut.xctl.act) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15) v(xdut.xdl0.ql) v(xdut.xdl1.ql) v(xdut.xdl2.ql) v(xdut.xdl3.ql) v(xdut.xdl4.ql) v(xdut.xdl5.ql) v(xdut.xdl6.ql) v(xdut.xdl7.ql) v(xdut.xdl8.ql) v(xdut.xdl9.ql) v(xdut.xdl10.ql) v(xdut.xdl11.ql) v(xdut.xdl12.ql) v(xdut.xdl13.ql) v(xdut.xdl14.ql) v(xdut.xdl15.ql)
.endc
.end
