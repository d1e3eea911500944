* write_read: Cowslip whole macro, fast speed, a read right after a write of the same word
* (design review R5-5). After 40 ns of idle: write word 3 (A5A5) and read it in the next cycle,
* write word 12 (5A5A) and read it, then read word 3 again. burst_post.py --errors-only checks
* the idle state, one wordline pulse per enabled edge on its row only, every read and Q held
* across writes, and prints errors.
* The schedule is benches/inc/stim_write_read.json (benches/gen_stim.py).
.include ../spice/array.spice
.include ../spice/cowslip.spice
.include inc/harness.inc
.include inc/preset.inc
Vbvdd bvdd 0 {vdd}
Vbvdig VDIG 0 {vdig}
.include inc/stim_write_read.inc
.param vdd=1.8 vdig=1.8
* bypass here, not in the configuration: startup's slow ramp fails with it (design note 22)
.options bypass=1
.tran 10p 105n 0 50p
.control
set num_threads=1
save v(vss) v(vdig) v(xdut.vddl) i(vbvdd) v(clk) v(xdut.wlen) v(xdut.rbl) v(xdut.xctl.act)
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
save v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
save v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7)
save v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
save v(xdut.xdl0.ql) v(xdut.xdl1.ql) v(xdut.xdl2.ql) v(xdut.xdl3.ql) v(xdut.xdl4.ql) v(xdut.xdl5.ql) v(xdut.xdl6.ql) v(xdut.xdl7.ql)
save v(xdut.xdl8.ql) v(xdut.xdl9.ql) v(xdut.xdl10.ql) v(xdut.xdl11.ql) v(xdut.xdl12.ql) v(xdut.xdl13.ql) v(xdut.xdl14.ql) v(xdut.xdl15.ql)
* the D pairs at the write drivers (burst_post.py: d_lead_ns)
save v(xdut.d0lt) v(xdut.d0lc) v(xdut.d1lt) v(xdut.d1lc) v(xdut.d2lt) v(xdut.d2lc) v(xdut.d3lt) v(xdut.d3lc) v(xdut.d4lt) v(xdut.d4lc) v(xdut.d5lt) v(xdut.d5lc) v(xdut.d6lt) v(xdut.d6lc) v(xdut.d7lt) v(xdut.d7lc)
save v(xdut.d8lt) v(xdut.d8lc) v(xdut.d9lt) v(xdut.d9lc) v(xdut.d10lt) v(xdut.d10lc) v(xdut.d11lt) v(xdut.d11lc) v(xdut.d12lt) v(xdut.d12lc) v(xdut.d13lt) v(xdut.d13lc) v(xdut.d14lt) v(xdut.d14lc) v(xdut.d15lt) v(xdut.d15lc)

run
set wr_singlescale
set wr_vecnames
linearize
wrdata burst.txt v(vss) v(vdig) v(xdut.vddl) i(vbvdd) v(clk) v(xdut.wlen) v(xdut.rbl) v(xdut.xctl.act) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15) v(xdut.xdl0.ql) v(xdut.xdl1.ql) v(xdut.xdl2.ql) v(xdut.xdl3.ql) v(xdut.xdl4.ql) v(xdut.xdl5.ql) v(xdut.xdl6.ql) v(xdut.xdl7.ql) v(xdut.xdl8.ql) v(xdut.xdl9.ql) v(xdut.xdl10.ql) v(xdut.xdl11.ql) v(xdut.xdl12.ql) v(xdut.xdl13.ql) v(xdut.xdl14.ql) v(xdut.xdl15.ql) v(xdut.d0lt) v(xdut.d0lc) v(xdut.d1lt) v(xdut.d1lc) v(xdut.d2lt) v(xdut.d2lc) v(xdut.d3lt) v(xdut.d3lc) v(xdut.d4lt) v(xdut.d4lc) v(xdut.d5lt) v(xdut.d5lc) v(xdut.d6lt) v(xdut.d6lc) v(xdut.d7lt) v(xdut.d7lc) v(xdut.d8lt) v(xdut.d8lc) v(xdut.d9lt) v(xdut.d9lc) v(xdut.d10lt) v(xdut.d10lc) v(xdut.d11lt) v(xdut.d11lc) v(xdut.d12lt) v(xdut.d12lc) v(xdut.d13lt) v(xdut.d13lc) v(xdut.d14lt) v(xdut.d14lc) v(xdut.d15lt) v(xdut.d15lc)
.endc
.end
