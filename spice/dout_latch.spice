* dout_latch: read data latch; SO and SOB rest high and only one falls, on reads only
.subckt dout_latch SO SOB LN LNB QW VDDL VSS
* NAND latch: SOB falls -> QL = 1
XL1 SOB QLB QL VDDL VSS nand2_m
XL2 SO QL QLB VDDL VSS nand2_m

* QW = QL, onto the island wire to qsend (about 10 fF)
XD QLB QW LN LNB VDDL VSS lndrv
.ends dout_latch
