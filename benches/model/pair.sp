* pair: one data pair and the clock pair across the domain edge, each into an island of its own
* The pins pass through the interface's clock gates, hold delays and a data register as in
* spice/interface.spice: the write clock carries the other 15 D registers' clock pins, the
* gated clock the WE and A registers'. WE is held high, so that both launches are writes.
* Each island is ideal (VSS held by a 0 V source, VDDL on it), so the current through its VSS
* source is exactly what the digital side puts into it.
.param per=20n
Vdig VDIG 0 {vdig}
Vln lnd 0 {lnv*vdig}
Xlnb lnd lnbd VDIG 0 inv_m

* pins: CLK rises at 2 ns and every 20 ns, D is launched rising at 22 ns and falling at 42 ns
Vclk sclk 0 PULSE(0 {vdig} 2n 0.15n 0.15n {per/2-0.15n} {per})
Ven sen 0 {vdig}
Vwe swe 0 {vdig}
Vd sd 0 PULSE(0 {vdig} 7n 0.15n 0.15n {per-0.15n} {2*per})
XbCLK sclk 0 0 VDIG VDIG CLK sky130_fd_sc_hd__buf_2
XbEN sen 0 0 VDIG VDIG EN sky130_fd_sc_hd__buf_2
XbWE swe 0 0 VDIG VDIG WE sky130_fd_sc_hd__buf_2
XbD sd 0 0 VDIG VDIG D sky130_fd_sc_hd__buf_2

* interface: hold delays, clock gates and buffers, the data register
XhEN EN 0 0 VDIG VDIG enh sky130_fd_sc_hd__dlygate4sd3_1
XhWE WE 0 0 VDIG VDIG weh sky130_fd_sc_hd__dlygate4sd3_1
XhD D 0 0 VDIG VDIG dh sky130_fd_sc_hd__dlygate4sd3_1
Xicg CLK enh 0 0 VDIG VDIG gclk0 sky130_fd_sc_hd__dlclkp_1
Xgbuf gclk0 0 0 VDIG VDIG gclk sky130_fd_sc_hd__clkbuf_4
Xwen enh weh 0 0 VDIG VDIG enwe sky130_fd_sc_hd__and2_1
Xwcg CLK enwe 0 0 VDIG VDIG wclk0 sky130_fd_sc_hd__dlclkp_1
Xwbuf wclk0 0 0 VDIG VDIG wclk sky130_fd_sc_hd__clkbuf_4
Xr wclk dh 0 0 VDIG VDIG q qn sky130_fd_sc_hd__dfxbp_1
Xl1 wclk 0 0 0 VDIG VDIG ql1 qnl1 sky130_fd_sc_hd__dfxbp_1
Xl2 wclk 0 0 0 VDIG VDIG ql2 qnl2 sky130_fd_sc_hd__dfxbp_1
Xl3 wclk 0 0 0 VDIG VDIG ql3 qnl3 sky130_fd_sc_hd__dfxbp_1
Xl4 wclk 0 0 0 VDIG VDIG ql4 qnl4 sky130_fd_sc_hd__dfxbp_1
Xl5 wclk 0 0 0 VDIG VDIG ql5 qnl5 sky130_fd_sc_hd__dfxbp_1
Xl6 wclk 0 0 0 VDIG VDIG ql6 qnl6 sky130_fd_sc_hd__dfxbp_1
Xl7 wclk 0 0 0 VDIG VDIG ql7 qnl7 sky130_fd_sc_hd__dfxbp_1
Xl8 wclk 0 0 0 VDIG VDIG ql8 qnl8 sky130_fd_sc_hd__dfxbp_1
Xl9 wclk 0 0 0 VDIG VDIG ql9 qnl9 sky130_fd_sc_hd__dfxbp_1
Xl10 wclk 0 0 0 VDIG VDIG ql10 qnl10 sky130_fd_sc_hd__dfxbp_1
Xl11 wclk 0 0 0 VDIG VDIG ql11 qnl11 sky130_fd_sc_hd__dfxbp_1
Xl12 wclk 0 0 0 VDIG VDIG ql12 qnl12 sky130_fd_sc_hd__dfxbp_1
Xl13 wclk 0 0 0 VDIG VDIG ql13 qnl13 sky130_fd_sc_hd__dfxbp_1
Xl14 wclk 0 0 0 VDIG VDIG ql14 qnl14 sky130_fd_sc_hd__dfxbp_1
Xl15 wclk 0 0 0 VDIG VDIG ql15 qnl15 sky130_fd_sc_hd__dfxbp_1
Xl16 gclk 0 0 0 VDIG VDIG ql16 qnl16 sky130_fd_sc_hd__dfxbp_1
Xl17 gclk 0 0 0 VDIG VDIG ql17 qnl17 sky130_fd_sc_hd__dfxbp_1
Xl18 gclk 0 0 0 VDIG VDIG ql18 qnl18 sky130_fd_sc_hd__dfxbp_1
Xl19 gclk 0 0 0 VDIG VDIG ql19 qnl19 sky130_fd_sc_hd__dfxbp_1
Xl20 gclk 0 0 0 VDIG VDIG ql20 qnl20 sky130_fd_sc_hd__dfxbp_1

* data pair senders
XtD qn DTd lnd lnbd VDIG 0 lndrv
XtgD q qdD VDIG 0 tgdly
XcD qdD DCd lnd lnbd VDIG 0 lndrv
XRDT DTd DTm 0 sky130_fd_pr__res_high_po w=0.35 l=72
XMDTm DTm 0 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
XR2DT DTm DT 0 sky130_fd_pr__res_high_po w=0.35 l=72
XMDT DT 0 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
XRDC DCd DCm 0 sky130_fd_pr__res_high_po w=0.35 l=72
XMDCm DCm 0 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
XR2DC DCm DC 0 sky130_fd_pr__res_high_po w=0.35 l=72
XMDC DC 0 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13

* clock pair senders
Xgi gclk 0 0 VDIG VDIG gclkn sky130_fd_sc_hd__clkinv_1
XckT gclkn CKTd lnd lnbd VDIG 0 lndrv
XtgC gclk gclkd VDIG 0 tgdly
XckC gclkd CKCd lnd lnbd VDIG 0 lndrv
XRCT CKTd CKTm 0 sky130_fd_pr__res_high_po w=0.35 l=6
XMCTm CKTm 0 sky130_fd_pr__cap_mim_m3_1 w=2.26 l=2.26
XR2CT CKTm CKT 0 sky130_fd_pr__res_high_po w=0.35 l=6
XMCT CKT 0 sky130_fd_pr__cap_mim_m3_1 w=2.26 l=2.26
XRCC CKCd CKCm 0 sky130_fd_pr__res_high_po w=0.35 l=6
XMCCm CKCm 0 sky130_fd_pr__cap_mim_m3_1 w=2.26 l=2.26
XR2CC CKCm CKC 0 sky130_fd_pr__res_high_po w=0.35 l=6
XMCC CKC 0 sky130_fd_pr__cap_mim_m3_1 w=2.26 l=2.26

* data island: stubs, receiver (slow drivers in LN), distribution wires and a gate each
Vssd VSSD 0 0
Vddd VDDLD VSSD {vdd}
Vlni LNI VSSD {lnv*vdd}
Vlnbi LNBI VSSD {(1-lnv)*vdd}
CxDT DT VSSD 0.5f
CxDC DC VSSD 0.5f
XrD DT DC DLT DLC LNI LNBI VDDLD VSSD xrcv
CwDT DLT VSSD 10f
CwDC DLC VSSD 10f
XgDT DLT gDT VDDLD VSSD inv_m
XgDC DLC gDC VDDLD VSSD inv_m

* clock island: the clock's receiver is fast in both speeds
Vssc VSSC 0 0
Vddc VDDLC VSSC {vdd}
CxCT CKT VSSC 0.5f
CxCC CKC VSSC 0.5f
XrC CKT CKC CKLT CKLC VSSC VDDLC VDDLC VSSC xrcv
CwCT CKLT VSSC 10f
CwCC CKLC VSSC 10f
XgCT CKLT gCT VDDLC VSSC inv_m
XgCC CKLC gCC VDDLC VSSC inv_m

.ic v(q)=0 v(qn)={vdig} v(xrd.o)=0 v(xrd.ob)={vdd} v(xrc.o)=0 v(xrc.ob)={vdd}
* fine steps over each launch and its window in blocks.py: a 30 GHz sine and cosine on two 1 pF
* caps hold gear's steps near 4 ps there, and the 100 ps cap rules elsewhere
Vfine fine 0 PWL(0 0 20.99n 0 21n 1 30n 1 30.01n 0 40.99n 0 41n 1 50n 1)
Bfine_sin fine_sin 0 V = v(fine) * sin(2 * pi * 30e9 * time)
Cfine_sin fine_sin 0 1p
Bfine_cos fine_cos 0 V = v(fine) * cos(2 * pi * 30e9 * time)
Cfine_cos fine_cos 0 1p
.tran 5p 50n 0 100p
.control
set num_threads=1
save v(CLK) v(gclk) v(q) v(DT) v(DC) v(DLT) v(CKT) v(CKLT) i(Vssd) i(Vddd) i(Vssc) i(Vddc)
run
set wr_singlescale
set wr_vecnames
linearize
wrdata pair.txt v(CLK) v(gclk) v(q) v(DT) v(DC) v(DLT) v(CKT) v(CKLT) i(Vssd) i(Vddd) i(Vssc) i(Vddc)
.endc
.end
