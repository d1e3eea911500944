* qpair: one read data pair from qsend on an ideal island out to the interface's Q receiver and pin
* The island's VSS is held by a 0 V source, so the current through it is what the Q wires
* exchange with the digital side; qsend has its own VDDL source and its input driver another.
Vdig VDIG 0 {vdig}
Vssq VSSQ 0 0
Vddq VDDLQ VSSQ {vdd}
Vddw VDDLW VSSQ {vdd}
Vlnq LNQ VSSQ {lnv*vdd}
Vlnbq LNBQ VSSQ {(1-lnv)*vdd}

* read data onto QW as dout_latch drives it: rising at 2 ns, falling at 22 ns
Vqw sqw VSSQ PULSE({vdd} 0 2n 0.1n 0.1n 19.9n 40n)
Xdq sqw QW VDDLW VSSQ inv_m
Xq QW LNQ LNBQ QT QC VDDLQ VSSQ qsend

* interface side: the wires' stubs, receiver, latch, pin driver and a kit input on the pin
CxT QT 0 0.5f
CxC QC 0 0.5f
XqiT QT qiT VDIG 0 rxinv
XqiC QC qiC VDIG 0 rxinv
Xqa qiT qyb qy VDIG 0 nand2_m
Xqb qiC qy qyb VDIG 0 nand2_m
Xqd qy 0 0 VDIG VDIG Q sky130_fd_sc_hd__buf_2
Xl Q 0 0 VDIG VDIG ql sky130_fd_sc_hd__inv_1

.ic v(qy)=0 v(qyb)={vdig}
.tran 2p 42n 0 5p
.control
set num_threads=1
save v(QW) v(QT) v(Q) i(Vssq) i(Vddq)
run
set wr_singlescale
set wr_vecnames
linearize
wrdata qpair.txt v(QW) v(QT) v(Q) i(Vssq) i(Vddq)
.endc
.end
