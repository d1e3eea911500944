* march: the whole circuit. Cowslip with every analog block as transistors, driven by the March
* C- controller (rtl/march_bist.sv, 4 words) running in Icarus through d_cosim, fast speed.
* The controller holds its pins low while RSTN is low (the first 40 ns: the macro idles from its
* start state), then runs up(w0); up(r0,w1); up(r1,w0); down(r0,w1); down(r1,w0); up(r0) over
* words 0-3, with one idle cycle. benches/march_post.py prints pass = 1 only when DONE is high,
* FAIL low, and each of rows 0-3 had exactly 10 wordline pulses (one per access) and every other
* row none.
.include ../spice/array.spice
.include ../spice/cowslip.spice
.include inc/harness.inc
.include inc/preset.inc
.include inc/march_driver.inc
.param vdd=1.8 vdig=1.8
* bypass here, not in the configuration: startup's slow ramp fails with it (design note 22)
.options bypass=1
Vbvdd bvdd 0 {vdd}
Vbvdig VDIG 0 {vdig}
Vclk clkin 0 PULSE(0 {vdig} 4.925n 0.15n 0.15n 4.85n 10n)
Vrst rstn 0 PWL(0 0 40n 0 40.15n {vdig})
Xbist clkin rstn VDDD VSSD CLK EN WE LN A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 DONE FAIL march_driver
.tran 10p 480n 0 100p
.control
set num_threads=1
* d_cosim is an XSPICE 'A' device, for which ngspice drops trtol from 7 to 1 for the whole
* circuit unless xtrtol is set; 7 is what every other bench runs with.
set xtrtol=7
save v(done) v(fail) v(vdig) v(xdut.vddl)
save v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7)
save v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
run
set wr_singlescale
set wr_vecnames
linearize
wrdata march.txt v(done) v(fail) v(vdig) v(xdut.vddl) v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
.endc
.end
