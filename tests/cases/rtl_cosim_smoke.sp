March driver smoke test: the controller in d_cosim, Q held at a fixed level by a stand-in
* Plain ngspice deck. Before a run, $PDK_ROOT and $ROOT are replaced by the kit's and the
* project's roots (tests/test_rtl.py does it), and build/rtl/march4.vvp must exist (make rtl).
* qlevel = 0: every Q reads 0, so the first r1 fails: M2's first read, launched at edge 14,
* compared at edge 16. qlevel = 1: every Q reads 1, so M1's first r0, launched at edge 5, fails
* at edge 7. Either way DONE rises at edge 43. Edge n is the CLKIN rising edge at 45 + 10 n ns
* (reset released at 40 ns).

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/inc/march_driver.inc

.param vdig = 1.8
.param qlevel = 0
.temp 27

vvdig vdig 0 {vdig}
* 100 MHz, 0.15 ns edges, first rising edge at 5 ns.
vclk clkin 0 pulse(0 {vdig} 5n 0.15n 0.15n 4.85n 10n)
* Reset low over the edges at 5 .. 35 ns, released between edges.
vrst rstn 0 pwl(0 0 40n 0 40.15n {vdig})

xdrv clkin rstn vdig 0 clk en we ln a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ done fail march_driver

* Stand-in for the macro's inputs: a kit cell's input and 20 fF of wire on each pin.
xl_clk clk 0 0 vdig vdig nc_clk sky130_fd_sc_hd__buf_1
cw_clk clk 0 20f
xl_en en 0 0 vdig vdig nc_en sky130_fd_sc_hd__buf_1
cw_en en 0 20f
xl_we we 0 0 vdig vdig nc_we sky130_fd_sc_hd__buf_1
cw_we we 0 20f
xl_ln ln 0 0 vdig vdig nc_ln sky130_fd_sc_hd__buf_1
cw_ln ln 0 20f
xl_a0 a0 0 0 vdig vdig nc_a0 sky130_fd_sc_hd__buf_1
cw_a0 a0 0 20f
xl_a1 a1 0 0 vdig vdig nc_a1 sky130_fd_sc_hd__buf_1
cw_a1 a1 0 20f
xl_a2 a2 0 0 vdig vdig nc_a2 sky130_fd_sc_hd__buf_1
cw_a2 a2 0 20f
xl_a3 a3 0 0 vdig vdig nc_a3 sky130_fd_sc_hd__buf_1
cw_a3 a3 0 20f
xl_d0 d0 0 0 vdig vdig nc_d0 sky130_fd_sc_hd__buf_1
cw_d0 d0 0 20f
xl_d1 d1 0 0 vdig vdig nc_d1 sky130_fd_sc_hd__buf_1
cw_d1 d1 0 20f
xl_d2 d2 0 0 vdig vdig nc_d2 sky130_fd_sc_hd__buf_1
cw_d2 d2 0 20f
xl_d3 d3 0 0 vdig vdig nc_d3 sky130_fd_sc_hd__buf_1
cw_d3 d3 0 20f
xl_d4 d4 0 0 vdig vdig nc_d4 sky130_fd_sc_hd__buf_1
cw_d4 d4 0 20f
xl_d5 d5 0 0 vdig vdig nc_d5 sky130_fd_sc_hd__buf_1
cw_d5 d5 0 20f
xl_d6 d6 0 0 vdig vdig nc_d6 sky130_fd_sc_hd__buf_1
cw_d6 d6 0 20f
xl_d7 d7 0 0 vdig vdig nc_d7 sky130_fd_sc_hd__buf_1
cw_d7 d7 0 20f
xl_d8 d8 0 0 vdig vdig nc_d8 sky130_fd_sc_hd__buf_1
cw_d8 d8 0 20f
xl_d9 d9 0 0 vdig vdig nc_d9 sky130_fd_sc_hd__buf_1
cw_d9 d9 0 20f
xl_d10 d10 0 0 vdig vdig nc_d10 sky130_fd_sc_hd__buf_1
cw_d10 d10 0 20f
xl_d11 d11 0 0 vdig vdig nc_d11 sky130_fd_sc_hd__buf_1
cw_d11 d11 0 20f
xl_d12 d12 0 0 vdig vdig nc_d12 sky130_fd_sc_hd__buf_1
cw_d12 d12 0 20f
xl_d13 d13 0 0 vdig vdig nc_d13 sky130_fd_sc_hd__buf_1
cw_d13 d13 0 20f
xl_d14 d14 0 0 vdig vdig nc_d14 sky130_fd_sc_hd__buf_1
cw_d14 d14 0 20f
xl_d15 d15 0 0 vdig vdig nc_d15 sky130_fd_sc_hd__buf_1
cw_d15 d15 0 20f

* Stand-in for the macro's outputs: every Q held at qlevel through 10 kohm.
vq qlev 0 {qlevel*vdig}
rq0 q0 qlev 10k
rq1 q1 qlev 10k
rq2 q2 qlev 10k
rq3 q3 qlev 10k
rq4 q4 qlev 10k
rq5 q5 qlev 10k
rq6 q6 qlev 10k
rq7 q7 qlev 10k
rq8 q8 qlev 10k
rq9 q9 qlev 10k
rq10 q10 qlev 10k
rq11 q11 qlev 10k
rq12 q12 qlev 10k
rq13 q13 qlev 10k
rq14 q14 qlev 10k
rq15 q15 qlev 10k

* Figures: the launch delay at the macro's pins from CLKIN rising (the 6th edge, 55 ns, is edge
* 1, where EN and WE rise; A0 rises at edge 2, 65 ns; D0 at edge 6, 105 ns; EN falls for the idle
* cycle at edge 13, 175 ns, and rises again at edge 14), the 10-90 % edges at the macro, and when
* FAIL and DONE rise. A measure that fails leaves its figure unset, and its echo line empty.
.csparam vdig = {vdig}

.control
set num_threads=1
save clkin clk en we a0 d0 ln done fail
tran 50p 500n
let vh = 0.5*vdig
let v10 = 0.1*vdig
let v90 = 0.9*vdig
meas tran t_clk_buf trig v(clkin) val=$&vh rise=6 targ v(clk) val=$&vh rise=6
meas tran t_en_clkin trig v(clkin) val=$&vh rise=6 targ v(en) val=$&vh rise=1
meas tran t_we_clkin trig v(clkin) val=$&vh rise=6 targ v(we) val=$&vh rise=1
meas tran t_a0_clkin trig v(clkin) val=$&vh rise=7 targ v(a0) val=$&vh rise=1
meas tran t_d0_clkin trig v(clkin) val=$&vh rise=11 targ v(d0) val=$&vh rise=1
meas tran t_en_idle_fall trig v(clkin) val=$&vh rise=18 targ v(en) val=$&vh fall=1
meas tran t_en_idle_rise trig v(clkin) val=$&vh rise=19 targ v(en) val=$&vh rise=2
meas tran t_clk_edge trig v(clk) val=$&v10 rise=6 targ v(clk) val=$&v90 rise=6
meas tran t_en_edge trig v(en) val=$&v10 rise=1 targ v(en) val=$&v90 rise=1
meas tran t_fail when v(fail)=$&vh rise=1
meas tran t_done when v(done)=$&vh rise=1
meas tran ln_max max v(ln)
meas tran fail_end find v(fail) at=499n
meas tran done_end find v(done) at=499n
let t_clk_buf_ns = t_clk_buf*1e9
let t_en_clkin_ns = t_en_clkin*1e9
let t_we_clkin_ns = t_we_clkin*1e9
let t_a0_clkin_ns = t_a0_clkin*1e9
let t_d0_clkin_ns = t_d0_clkin*1e9
let t_en_idle_fall_ns = t_en_idle_fall*1e9
let t_en_idle_rise_ns = t_en_idle_rise*1e9
let t_clk_edge_ns = t_clk_edge*1e9
let t_en_edge_ns = t_en_edge*1e9
let t_fail_ns = t_fail*1e9
let t_done_ns = t_done*1e9
let ln_max_mv = ln_max*1e3
echo "t_clk_buf_ns = $&t_clk_buf_ns"
echo "t_en_clkin_ns = $&t_en_clkin_ns"
echo "t_we_clkin_ns = $&t_we_clkin_ns"
echo "t_a0_clkin_ns = $&t_a0_clkin_ns"
echo "t_d0_clkin_ns = $&t_d0_clkin_ns"
echo "t_en_idle_fall_ns = $&t_en_idle_fall_ns"
echo "t_en_idle_rise_ns = $&t_en_idle_rise_ns"
echo "t_clk_edge_ns = $&t_clk_edge_ns"
echo "t_en_edge_ns = $&t_en_edge_ns"
echo "t_fail_ns = $&t_fail_ns"
echo "t_done_ns = $&t_done_ns"
echo "ln_max_mv = $&ln_max_mv"
echo "fail_end = $&fail_end"
echo "done_end = $&done_end"
.endc
.end
