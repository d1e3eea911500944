* ctrl: the self-timed one-shot, on the local rail
* At power-up RBL is at 0 V, so WL_END is high and holds act low: the macro starts idle.
.subckt ctrl CK_T CK_C WE_T WE_C LN_T LN_C WL_END RWL WLEN PCB PCB_W WEP RD LN LNB VDDL VSS
* receivers of the boundary's pairs
XRc1 CK_C ckb ck VDDL VSS nand2_m
XRc2 CK_T ck ckb VDDL VSS nand2_m
XRw1 WE_C web we VDDL VSS nand2_m
XRw2 WE_T we web VDDL VSS nand2_m
XRl1 LN_C lnbi lni VDDL VSS nand2_m
XRl2 LN_T lni lnbi VDDL VSS nand2_m
* speed levels to every lndrv of the core (static)
XLb1 lni LNB VDDL VSS inv_m
XLb2 lnbi LN VDDL VSS inv_m
* RD: 1 for a read
XRd web rdb VDDL VSS inv_m
XRd2 rdb RD VDDL VSS inv_m
* matched delay, fast in both speeds: covers the registers' clock to Q (clock and address
* cross alike); a kit MIM load, so that it is drawn as simulated
XD1 ck d1 VSS VDDL VDDL VSS lndrv
XCd1 d1 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XD2 d1 ckd VDDL VSS inv_m
* write data replica: on writes the set also waits for a copy of a D pair's path past the
* registers: the sender's lndrv, the D wires' two sections and rxinv. The D wires' RC does not
* speed up with the supply and the gates do, so no gate delay can stand in (design note 58).
* Writes alone move it, from ck and we (ckb and web: off the read path's ck), ahead of the
* matched delay: from ckd it ended the write's set after the clock's fall at ss.
XDr0 ckb web VDDL ckr VDDL VSS oai21_m
XDr1 ckr dr1 LN LNB VDDL VSS lndrv
XRr1 dr1 drm VSS sky130_fd_pr__res_high_po w=0.35 l=72
XCr1 drm VSS sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
XRr2 drm drw VSS sky130_fd_pr__res_high_po w=0.35 l=72
XCr2 drw VSS sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13
XDr2 drw drr VDDL VSS rxinv
XDr3 drr drb VDDL VSS inv_m
* go = not(we) or the replica, so reads are not held. From we, the receiver's first edge on a
* write after a read: through rdb, go fell after ckd rose at sf and the write was not held.
XDr4 we drb go VDDL VSS nand2_m

* set request, a handshake: s = ckd and go and not(used), used = ckd and (act or used)
* (a timed set pulse could end before the latch flipped)
XU1 acto used ckd usedb VDDL VSS oai21_m
XU2 usedb used VDDL VSS inv_m
XS1 ckd usedb go sb VDDL VSS nand3_m
XS2 sb s VDDL VSS inv_m
* reset-dominant latch: act = not(WL_END) and (s or act)
XA0 WL_END wleb VDDL VSS inv_m
XA1 s act wleb actb VDDL VSS oai21_m
XA2 actb act VDDL VSS inv_m
* buffers, so that the latch nodes carry only the latch
XA3 actb acto VDDL VSS inv_m
XA4 acto actbo VDDL VSS inv_m
XA5 acto actbo VDDL VSS inv_m
* WLEN: 17 row gates and the line, about 110 fF; two fingers strong in both speeds (the
* wordline driver sets the LN ramp), two more in the fast speed
XW1 actbo WLEN VSS VDDL VDDL VSS lndrv
XW2 actbo WLEN VSS VDDL VDDL VSS lndrv
XW3p WLEN actbo w3p VDDL sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.1701 pd=3.1 ps=1.53
XW3e w3p LN VDDL VDDL sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.1701 as=0.3654 pd=1.53 ps=3.1
XW3n WLEN actbo w3n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0567 pd=1.42 ps=0.69
XW3f w3n LNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0567 as=0.1218 pd=0.69 ps=1.42
XW4p WLEN actbo w4p VDDL sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.1701 pd=3.1 ps=1.53
XW4e w4p LN VDDL VDDL sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.1701 as=0.3654 pd=1.53 ps=3.1
XW4n WLEN actbo w4n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0567 pd=1.42 ps=0.69
XW4f w4n LNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0567 as=0.1218 pd=0.69 ps=1.42
* WEP = act and we: 16 write-driver stacks and the line, about 90 fF
* Fast in both speeds: the write drivers must be on before the LN wordline opens.
XE0 acto we wepb VDDL VSS nand2_m
XE1 wepb WEP VSS VDDL VDDL VSS lndrv
XE2 wepb WEP VSS VDDL VDDL VSS lndrv
XE3 wepb WEP VSS VDDL VDDL VSS lndrv
* precharge on once act and the dummy wordline are both low
XQ0 RWL rwlb VDDL VSS inv_m
XQ1 actbo rwlb qx VDDL VSS nand2_m
XQ2 qx pre VDDL VSS inv_m
* PCB_W: weak fingers, LN only, about 200 fF; held off in the fast speed (design review R4-4)
XQ11 pre LN qw VDDL VSS nand2_m
XQ12 qw qww VDDL VSS inv_m
XQ3 qww PCB_W LN LNB VDDL VSS lndrv
XQ4 qww PCB_W LN LNB VDDL VSS lndrv
XQ5 qww PCB_W LN LNB VDDL VSS lndrv
* PCB: strong fingers, fast speed only
XQ6 pre LNB qz VDDL VSS nand2_m
XQ7 qz qzz VDDL VSS inv_m
XQ8 qzz PCB LN LNB VDDL VSS lndrv
XQ9 qzz PCB LN LNB VDDL VSS lndrv
XQ10 qzz PCB LN LNB VDDL VSS lndrv
.ends ctrl
