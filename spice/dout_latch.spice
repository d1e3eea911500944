* dout_latch: holds the read word bit and sends it to the interface as a crossed pair.
* SO and SOB rest high (sense amplifier in reset) and only one falls, on reads only, since
* SAE fires on reads only: so writes leave the latch, and Q, unchanged.
*   SOB falls (BL > BLB, a 1 read) -> QL = 1;  SO falls -> QL = 0.
* The pair Q_T / Q_C is launched by lndrv stages: they set the edge (>= 0.3 ns fast, >= 1 ns
* LN at ff) so that the crossing's charge into VDDD and VSS cancels but for skew.
.subckt dout_latch SO SOB LN LNB Q_T Q_C VDDL VSS
* cross-coupled NAND latch, minimum gates (SO/SOB each see one nand2 input, ~2 fF)
XL1 SOB QLB QL VDDL VSS nand2_m
XL2 SO QL QLB VDDL VSS nand2_m
* crossing drivers: Q_T = not QLB = QL, Q_C = not QL; each latch node loaded alike
XDT QLB Q_T LN LNB VDDL VSS lndrv
XDC QL Q_C LN LNB VDDL VSS lndrv
.ends dout_latch
