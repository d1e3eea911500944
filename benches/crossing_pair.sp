* crossing_pair: one data pair across the domain edge into a lumped island, both speeds
* The island is VSS with VDDL on it, 0.5 pF to the board and the return's package; the
* printed figures are its peak to peak over one rising and one falling launch.
.include inc/package.inc
.param vdd=1.8 vdig=1.8
.csparam vdigc = {vdig}
Vdig VDIG 0 {vdig}
Vln sln 0 0
Xlnb sln lnb VDIG 0 inv_m
Vddl VDDL VSS {vdd}
Xpg 0 VSS package
Cisl VSS 0 0.5p

* register and senders, as in the interface
Vclk sclk 0 PULSE(0 {vdig} 2n 0.15n 0.15n 4.85n 10n)
Vd sd 0 PULSE(0 {vdig} 2.3n 0.15n 0.15n 9.85n 20n)
Xbc sclk 0 0 VDIG VDIG gclk sky130_fd_sc_hd__clkbuf_4
Xbd sd 0 0 VDIG VDIG dd sky130_fd_sc_hd__buf_2
Xr gclk dd 0 0 VDIG VDIG q qn sky130_fd_sc_hd__dfxbp_1
XT qn Td sln lnb VDIG 0 lndrv
XRT Td Tm 0 sky130_fd_pr__res_high_po w=0.35 l=72
XMTm Tm 0 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
XR2T Tm T 0 sky130_fd_pr__res_high_po w=0.35 l=72
XMT T 0 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
XG q qd VDIG 0 tgdly
XC qd Cd sln lnb VDIG 0 lndrv
XRC Cd Cm 0 sky130_fd_pr__res_high_po w=0.35 l=72
XMCm Cm 0 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
XR2C Cm C 0 sky130_fd_pr__res_high_po w=0.35 l=72
XMC C 0 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13

* stubs and the receiver on the island
CwT T VSS 0.5f
CwC C VSS 0.5f
XR T C OT OC VSS VDDL VDDL VSS xrcv
CoT OT VSS 20f
CoC OC VSS 20f
.ic v(q)=0 v(qn)={vdig} v(xr.o)=0 v(xr.ob)={vdd}
.tran 1p 32n 0 5p
.control
set num_threads=1
save v(vss)
run
meas tran vmax max v(vss) from=11.9n to=30n
meas tran vmin min v(vss) from=11.9n to=30n
let pair_mv = (vmax - vmin) * 1e3
print pair_mv
alter vln dc = $&vdigc
tran 1p 32n 0 5p
meas tran vmax max v(vss) from=11.9n to=30n
meas tran vmin min v(vss) from=11.9n to=30n
let pair_ln_mv = (vmax - vmin) * 1e3
print pair_ln_mv
.endc
.end
