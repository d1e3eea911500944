* xrcv: crossing receiver at the domain boundary
.subckt xrcv T C OT OC LN LNB VDDL VSS
XiT T iT VDDL VSS rxinv
XiC C iC VDDL VSS rxinv

* latch: o follows T, and moves only once both wires have crossed
XA iT ob o VDDL VSS nand2_m
XB iC o ob VDDL VSS nand2_m

* island distribution, about 10 fF a wire
* LN tied low makes a driver fast in both speeds (clock, WE, LN and address).
XDT ob OT LN LNB VDDL VSS lndrv
XDC o OC LN LNB VDDL VSS lndrv
.ends xrcv
