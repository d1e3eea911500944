* march_driver: the March C- controller (rtl/march_bist.sv, WORDS = 4) in d_cosim with Icarus,
* driving the macro's pins through kit cells on VDIG/VGND.
*
* Port order:
*   CLKIN RSTN VDIG VGND CLK EN WE LN A0 A1 A2 A3 D0 .. D15 Q0 .. Q15 DONE FAIL
*   CLKIN  in   bench clock (0 .. {vdig}, 0.1-0.2 ns edges); CLK = CLKIN through a kit buf_2
*   RSTN   in   controller reset, active low, taken at CLKIN rising: hold it low over at
*               least one CLKIN rising edge (until then the pins are held at 0)
*   VDIG VGND   supply of the kit cells (the controller's domain)
*   CLK EN WE LN A[3:0] D[15:0]  out to the macro, each from a kit cell (LN: a conb_1 tie, 0 = fast)
*   Q[15:0] in  macro read data, each into a kit buf_1 (a kit cell's input load)
*   DONE FAIL   out, analog levels 0 / {vdig} from dac bridges (observation only)
*
* Needs: .param vdig; the kit's models; the kit cells (libs.ref sky130_fd_sc_hd spice) included by
* the deck; build/rtl/march4.vvp (make rtl). $ROOT stands for the project root.
*
* Timing: the controller takes CLKIN at vdig/2 (adc bridge, 1 ps) and launches EN, WE, A and D
* 0.2 ns later (d_cosim delay, a flop's clock to output), through 0.2 ns dac edges and a kit
* buf_2, so the pins move a few tenths of a ns after CLK rising at the macro, as a flop's would.
* It compares Q at the second CLKIN rising edge after it launched a read (Q valid <= 6 ns after
* the macro's edge). With RSTN released between edges, edge 0 is the first CLKIN rising edge
* with RSTN high: accesses are launched at edges 1 .. 41 (edge 13 is the idle cycle) and DONE
* rises at edge 43; FAIL rises at the edge of the first miscompare.

.subckt march_driver CLKIN RSTN VDIG VGND CLK EN WE LN A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ DONE FAIL

* Clock to the macro: a kit buffer, the edge and source impedance a clock tree's last stage gives.
xbclk CLKIN VGND VGND VDIG VDIG CLK sky130_fd_sc_hd__buf_2

* Q receivers: a kit cell's input is the load on each Q; its output goes to the adc bridge.
xbq0 Q0 VGND VGND VDIG VDIG qr0 sky130_fd_sc_hd__buf_1
xbq1 Q1 VGND VGND VDIG VDIG qr1 sky130_fd_sc_hd__buf_1
xbq2 Q2 VGND VGND VDIG VDIG qr2 sky130_fd_sc_hd__buf_1
xbq3 Q3 VGND VGND VDIG VDIG qr3 sky130_fd_sc_hd__buf_1
xbq4 Q4 VGND VGND VDIG VDIG qr4 sky130_fd_sc_hd__buf_1
xbq5 Q5 VGND VGND VDIG VDIG qr5 sky130_fd_sc_hd__buf_1
xbq6 Q6 VGND VGND VDIG VDIG qr6 sky130_fd_sc_hd__buf_1
xbq7 Q7 VGND VGND VDIG VDIG qr7 sky130_fd_sc_hd__buf_1
xbq8 Q8 VGND VGND VDIG VDIG qr8 sky130_fd_sc_hd__buf_1
xbq9 Q9 VGND VGND VDIG VDIG qr9 sky130_fd_sc_hd__buf_1
xbq10 Q10 VGND VGND VDIG VDIG qr10 sky130_fd_sc_hd__buf_1
xbq11 Q11 VGND VGND VDIG VDIG qr11 sky130_fd_sc_hd__buf_1
xbq12 Q12 VGND VGND VDIG VDIG qr12 sky130_fd_sc_hd__buf_1
xbq13 Q13 VGND VGND VDIG VDIG qr13 sky130_fd_sc_hd__buf_1
xbq14 Q14 VGND VGND VDIG VDIG qr14 sky130_fd_sc_hd__buf_1
xbq15 Q15 VGND VGND VDIG VDIG qr15 sky130_fd_sc_hd__buf_1

* Analog to digital: threshold at half the supply, 1 ps (the bridge's default is 1 ns).
aadc [CLKIN RSTN qr15 qr14 qr13 qr12 qr11 qr10 qr9 qr8 qr7 qr6 qr5 qr4 qr3 qr2 qr1 qr0]
+ [dclk drstn dq15 dq14 dq13 dq12 dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0] march_adc
.model march_adc adc_bridge in_low={vdig/2} in_high={vdig/2} rise_delay=1p fall_delay=1p

* The controller. Input vector din[17:0] = {rst_n, clk, q[15:0]}, output dout[23:0] =
* {en, we, a[3:0], d[15:0], done, fail}; d_cosim takes each vector from its top bit down.
acosim [drstn dclk dq15 dq14 dq13 dq12 dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0]
+ [den dwe da3 da2 da1 da0 dd15 dd14 dd13 dd12 dd11 dd10 dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 ddone dfail] march_cosim_model
.model march_cosim_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/march4.vvp"]
+ delay=0.2n

* Digital to analog with real edges (the bridge's default is 1 ns), then a kit buf_2 per pin.
adac [den dwe da3 da2 da1 da0 dd15 dd14 dd13 dd12 dd11 dd10 dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 ddone dfail]
+ [nen nwe na3 na2 na1 na0 nd15 nd14 nd13 nd12 nd11 nd10 nd9 nd8 nd7 nd6 nd5 nd4 nd3 nd2 nd1 nd0 DONE FAIL] march_dac
.model march_dac dac_bridge out_low=0 out_high={vdig} out_undef={vdig/2}
+ t_rise=0.2n t_fall=0.2n
xben nen VGND VGND VDIG VDIG EN sky130_fd_sc_hd__buf_2
xbwe nwe VGND VGND VDIG VDIG WE sky130_fd_sc_hd__buf_2
xba0 na0 VGND VGND VDIG VDIG A0 sky130_fd_sc_hd__buf_2
xba1 na1 VGND VGND VDIG VDIG A1 sky130_fd_sc_hd__buf_2
xba2 na2 VGND VGND VDIG VDIG A2 sky130_fd_sc_hd__buf_2
xba3 na3 VGND VGND VDIG VDIG A3 sky130_fd_sc_hd__buf_2
xbd0 nd0 VGND VGND VDIG VDIG D0 sky130_fd_sc_hd__buf_2
xbd1 nd1 VGND VGND VDIG VDIG D1 sky130_fd_sc_hd__buf_2
xbd2 nd2 VGND VGND VDIG VDIG D2 sky130_fd_sc_hd__buf_2
xbd3 nd3 VGND VGND VDIG VDIG D3 sky130_fd_sc_hd__buf_2
xbd4 nd4 VGND VGND VDIG VDIG D4 sky130_fd_sc_hd__buf_2
xbd5 nd5 VGND VGND VDIG VDIG D5 sky130_fd_sc_hd__buf_2
xbd6 nd6 VGND VGND VDIG VDIG D6 sky130_fd_sc_hd__buf_2
xbd7 nd7 VGND VGND VDIG VDIG D7 sky130_fd_sc_hd__buf_2
xbd8 nd8 VGND VGND VDIG VDIG D8 sky130_fd_sc_hd__buf_2
xbd9 nd9 VGND VGND VDIG VDIG D9 sky130_fd_sc_hd__buf_2
xbd10 nd10 VGND VGND VDIG VDIG D10 sky130_fd_sc_hd__buf_2
xbd11 nd11 VGND VGND VDIG VDIG D11 sky130_fd_sc_hd__buf_2
xbd12 nd12 VGND VGND VDIG VDIG D12 sky130_fd_sc_hd__buf_2
xbd13 nd13 VGND VGND VDIG VDIG D13 sky130_fd_sc_hd__buf_2
xbd14 nd14 VGND VGND VDIG VDIG D14 sky130_fd_sc_hd__buf_2
xbd15 nd15 VGND VGND VDIG VDIG D15 sky130_fd_sc_hd__buf_2

* LN = 0 (fast speed) from a kit tie cell.
xtie VGND VGND VDIG VDIG ln_hi LN sky130_fd_sc_hd__conb_1

.ends march_driver
