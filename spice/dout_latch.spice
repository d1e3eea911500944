* dout_latch: read data latch at the domain edge, beside qsend
* SO and SOB rest high and only one falls, on reads only; SOB falls -> QW = 1.
* It sits at the edge, so that the long wires are SO and SOB: their fall loops within the
* island and their rise is the sense amplifier's reset, slow in LN. A driver of its own onto
* a long QW wire added a slow LN stage to the read path (design note 20).
.subckt dout_latch SO SOB QW VDDL VSS
XL1 SOB QLB QL VDDL VSS nand2_m
XL2 SO QL QLB VDDL VSS nand2_m
XB QLB QW VDDL VSS inv_m
.ends dout_latch
