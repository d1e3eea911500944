* burst_fast: Cowslip whole macro, fast speed (100 MHz, LN = 0).
* After 45 ns of idle (the rail settles; benches/burst_post.py checks that ctrl is idle
* and every data latch and Q pin sits near a rail): write word 5; an idle cycle in which A and D
* move (idle_bounce_mv); read word 5, which presets Q to the inverse of word 0; four checkerboard
* writes (words 0-3: 5555, AAAA, 5555, AAAA) and four reads, each flipping every Q bit.
* burst_post.py checks every read, Q held across the writes and one wordline pulse per enabled
* edge; it prints errors, and bounce_mv, t_access_ns, i_vdd_ua and idle_bounce_mv only when
* errors = 0. Then the butterfly at the rail's minimum during the writes: snm_mv (benches/snm.py).
* The schedule is benches/inc/stim_burst_fast.json (benches/gen_stim.py).
.include ../spice/array.spice
.include ../spice/cowslip.spice
.include inc/harness.inc
.include inc/preset.inc
Vbvdd bvdd 0 {vdd}
Vbvdig VDIG 0 {vdig}
.include inc/stim_burst_fast.inc
.param vdd=1.8 vdig=1.8
* reltol 1e-3: the configuration's 3e-3 read the bounce 14% low (design note 19). bypass is
* set here, not in the configuration, because startup's slow ramp fails with it (note 22).
.options reltol=1e-3 bypass=1
.tran 10p 160n 0 100p
.control
set num_threads=1
save v(vss) v(vdig) v(xdut.vddl) i(vbvdd) i(vsddd) v(clk) v(xdut.wlen) v(xdut.rbl) v(xdut.xctl.act)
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
wrdata burst.txt v(vss) v(vdig) v(xdut.vddl) i(vbvdd) i(vsddd) v(clk) v(xdut.wlen) v(xdut.rbl) v(xdut.xctl.act) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15) v(xdut.xdl0.ql) v(xdut.xdl1.ql) v(xdut.xdl2.ql) v(xdut.xdl3.ql) v(xdut.xdl4.ql) v(xdut.xdl5.ql) v(xdut.xdl6.ql) v(xdut.xdl7.ql) v(xdut.xdl8.ql) v(xdut.xdl9.ql) v(xdut.xdl10.ql) v(xdut.xdl11.ql) v(xdut.xdl12.ql) v(xdut.xdl13.ql) v(xdut.xdl14.ql) v(xdut.xdl15.ql) v(xdut.d0lt) v(xdut.d0lc) v(xdut.d1lt) v(xdut.d1lc) v(xdut.d2lt) v(xdut.d2lc) v(xdut.d3lt) v(xdut.d3lc) v(xdut.d4lt) v(xdut.d4lc) v(xdut.d5lt) v(xdut.d5lc) v(xdut.d6lt) v(xdut.d6lc) v(xdut.d7lt) v(xdut.d7lc) v(xdut.d8lt) v(xdut.d8lc) v(xdut.d9lt) v(xdut.d9lc) v(xdut.d10lt) v(xdut.d10lc) v(xdut.d11lt) v(xdut.d11lc) v(xdut.d12lt) v(xdut.d12lc) v(xdut.d13lt) v(xdut.d13lc) v(xdut.d14lt) v(xdut.d14lc) v(xdut.d15lt) v(xdut.d15lc)
* read SNM at the rail's minimum over the checkerboard writes (edges 7 to 10), on the bit cell
* alone: sourcing a circuit of its own (benches/butterfly_circuit.py) leaves the macro out of the
* sweep, whose every point otherwise re-solved the whole macro with gmin stepping (4 s a point at ff).
meas tran bf_vmin min v(xdut.vddl) from=75.0n to=115.0n
let bf_step = 0.9999*bf_vmin/400
set bf_v = "$&bf_vmin"
set bf_dv = "$&bf_step"
shell python3 $ROOT/benches/butterfly_circuit.py run.sp butterfly.sp
source butterfly.sp
alter vbf dc = $bf_v
dc vbf_in 0 $bf_v $bf_dv
wrdata butterfly.txt v(bf_q) v(bf_qb) v(bf_vdd)
echo "snm_vdd = $bf_v"
.endc
.end
