* ctrl: Cowslip's self-timed one-shot, on the local rail.
* Inputs arrive as crossed pairs from the interface (registered on VDDD at CLK rising).
* Each pair enters a cross-coupled NAND receiver: both wires see one matched minimum gate,
* and the output moves only when both have crossed, which sharpens the slow crossed edge.
* Sequence of an access:
*   ck rises -> a matched delay (a replica crossing: lndrv into the crossing wire's
*   estimated load, as the address and data crossings) lets the crossed inputs settle ->
*   the request s (held until act has set, once per clock-high phase) sets act -> WLEN on,
*   precharge off, WEP on for writes -> the dummy row
*   and replica pull RBL low -> WL_END resets act (dominant level reset) -> WLEN and WEP off
*   -> once RWL is low too, precharge on -> RBL high -> WL_END low: idle.
* At power-up RBL is at 0 V, so WL_END is high and holds act low: the macro starts idle.
.subckt ctrl CK_T CK_C WE_T WE_C LN_T LN_C WL_END RWL WLEN PCB PCB_W WEP RD LN LNB VDDL VSS
* --- receivers (crossing pairs) ---
XRc1 CK_C ckb ck VDDL VSS nand2_m
XRc2 CK_T ck ckb VDDL VSS nand2_m
XRw1 WE_C web we VDDL VSS nand2_m
XRw2 WE_T we web VDDL VSS nand2_m
XRl1 LN_C lnbi lni VDDL VSS nand2_m
XRl2 LN_T lni lnbi VDDL VSS nand2_m
* LN/LNB levels to every lndrv enable of the core (~200 fF, static: they move only in the
* idle cycle before a change of speed)
XLb1 lni LNB VDDL VSS inv_m
XLb2 lnbi LN VDDL VSS inv_m
* RD: a level, 1 for a read, held for the whole access
XRd web rdb VDDL VSS inv_m
XRd2 rdb RD VDDL VSS inv_m
* --- matched delay: one replica crossing (lndrv into a crossing wire's estimated load, and
* an inverter). The address crosses through the same lndrv from registers on the same clock,
* and the clock's own path on from here (request, latch, buffers, WLEN's lndrv, the row gate)
* adds some eight gate delays more than the address's predecode, so one crossing is margin;
* two held the wordline back ~1 ns at ss in the fast speed and ~3 ns in LN ---
XD1 ck d1 LN LNB VDDL VSS lndrv
Cd1 d1 VSS 20f
XD2 d1 ckd VDDL VSS inv_m
* --- set request, a handshake: s = ckd and not(used), where used = ckd and (act or used)
* records that this clock-high phase has started its access and clears only when ckd falls.
* s stays high until act has truly set (a timed pulse of a few gate delays could end before
* the latch flipped, and the access was lost: design notes, note 12), and an edge that comes
* while WL_END still holds the latch in reset waits for it instead of being lost ---
XU1 acto used ckd usedb VDDL VSS oai21_m
XU2 usedb used VDDL VSS inv_m
XS1 ckd usedb sb VDDL VSS nand2_m
XS2 sb s VDDL VSS inv_m
* --- reset-dominant latch: act = not(WL_END) and (s or act) ---
XA0 WL_END wleb VDDL VSS inv_m
XA1 s act wleb actb VDDL VSS oai21_m
XA2 actb act VDDL VSS inv_m
* the latch nodes carry only the latch; buffers take the loads
XA3 actb acto VDDL VSS inv_m
XA4 acto actbo VDDL VSS inv_m
* a second inverter beside it: actbo carries two lndrv and two strong fingers of WLEN (~20 fF) and the precharge gate
XA5 acto actbo VDDL VSS inv_m
* WLEN: 17 row-gate inputs (nand3_m, about 4 fF each) and ~40 fF of wire (~110 fF): two lndrv
* and, in the fast speed only, two more strong fingers (an lndrv's strong finger alone: the
* enables LN and LNB in series). In the fast speed two lndrv alone made WLEN a current-limited
* ramp that took 1.2 ns from act at sf (burst_fast at sf; design notes, note 14). In LN WLEN
* stays on the two weak fingers: its slow rise gives WEP and the precharge's weak finger time
* to settle before the wordline opens (a strong WLEN in LN broke LN writes, note 14).
XW1 actbo WLEN LN LNB VDDL VSS lndrv
XW2 actbo WLEN LN LNB VDDL VSS lndrv
XW3p WLEN actbo w3p VDDL sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.1701 pd=3.1 ps=1.53
XW3e w3p LN VDDL VDDL sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.1701 as=0.3654 pd=1.53 ps=3.1
XW3n WLEN actbo w3n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0567 pd=1.42 ps=0.69
XW3f w3n LNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0567 as=0.1218 pd=0.69 ps=1.42
XW4p WLEN actbo w4p VDDL sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.1701 pd=3.1 ps=1.53
XW4e w4p LN VDDL VDDL sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.1701 as=0.3654 pd=1.53 ps=3.1
XW4n WLEN actbo w4n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0567 pd=1.42 ps=0.69
XW4f w4n LNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0567 as=0.1218 pd=0.69 ps=1.42
* WEP = act and we: 16 write-driver stacks (~50 fF) and ~40 fF of wire: three lndrv
XE0 acto we wepb VDDL VSS nand2_m
XE1 wepb WEP LN LNB VDDL VSS lndrv
XE2 wepb WEP LN LNB VDDL VSS lndrv
XE3 wepb WEP LN LNB VDDL VSS lndrv
* --- precharge: on only when act is low and the dummy row's wordline is low too, so no
* bitline is pulled up while a wordline is still open (a just-written cell is safe) ---
XQ0 RWL rwlb VDDL VSS inv_m
XQ1 actbo rwlb qx VDDL VSS nand2_m
XQ2 qx pre VDDL VSS inv_m
* PCB_W (weak finger, both speeds; ~200 fF of long-channel gates and wire): three lndrv
XQ3 pre PCB_W LN LNB VDDL VSS lndrv
XQ4 pre PCB_W LN LNB VDDL VSS lndrv
XQ5 pre PCB_W LN LNB VDDL VSS lndrv
* PCB (strong finger, fast speed only): PCB = not(pre and LNB)
XQ6 pre LNB qz VDDL VSS nand2_m
XQ7 qz qzz VDDL VSS inv_m
XQ8 qzz PCB LN LNB VDDL VSS lndrv
XQ9 qzz PCB LN LNB VDDL VSS lndrv
XQ10 qzz PCB LN LNB VDDL VSS lndrv
.ends ctrl
