* ctrl: Cowslip's self-timed one-shot, on the local rail.
* Inputs arrive as crossed pairs from the interface (registered on VDDD at CLK rising).
* Each pair enters a cross-coupled NAND receiver: both wires see one matched minimum gate,
* and the output moves only when both have crossed, which sharpens the slow crossed edge.
* Sequence of an access:
*   ck rises -> a matched delay (two replica crossings: lndrv into the crossing wire's
*   estimated load, as the address and data crossings) lets the crossed inputs settle ->
*   a short pulse s sets act -> WLEN on, precharge off, WEP on for writes -> the dummy row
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
* --- matched delay: two replica crossings ---
XD1 ck d1 LN LNB VDDL VSS lndrv
Cd1 d1 VSS 20f
XD2 d1 d2 VDDL VSS inv_m
XD3 d2 d3 LN LNB VDDL VSS lndrv
Cd3 d3 VSS 20f
XD4 d3 ckd VDDL VSS inv_m
* --- rising-edge pulse: s = ckd and not(ckd delayed by two lndrv and an inverter): about
* 0.3 ns fast and 1-2 ns LN, long enough to set the latch, shorter than any access ---
XP1 ckd p1 LN LNB VDDL VSS lndrv
XP2 p1 p2 LN LNB VDDL VSS lndrv
XP3 p2 p3 VDDL VSS inv_m
XP6 ckd p3 sb VDDL VSS nand2_m
XP7 sb s VDDL VSS inv_m
* --- reset-dominant latch: act = not(WL_END) and (s or act) ---
XA0 WL_END wleb VDDL VSS inv_m
XA1 s act wleb actb VDDL VSS oai21_m
XA2 actb act VDDL VSS inv_m
* the latch nodes carry only the latch; buffers take the loads
XA3 actb acto VDDL VSS inv_m
XA4 acto actbo VDDL VSS inv_m
* WLEN: 17 row-gate inputs and ~40 fF of wire (~75 fF): two lndrv
XW1 actbo WLEN LN LNB VDDL VSS lndrv
XW2 actbo WLEN LN LNB VDDL VSS lndrv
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
