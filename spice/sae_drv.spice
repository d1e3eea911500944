* sae_drv: turns the replica bitline's fall into the sense enable (reads only) and the
* wordline end (reads and writes).
* trip: skewed inverter (pfet 3x) whose switching point sits near 1.0 V, so it trips after
* RBL has fallen about 0.8 V from the rail; the replica's k cells set how far the real
* bitlines have split by then.
.subckt sae_drv RBL RD LN LNB SAE WL_END VDDL VSS
XPt trip RBL VDDL VDDL sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNt trip RBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* WL_END: two minimum stages to ctrl's reset input (one inv_m load)
XE1 trip teb VDDL VSS inv_m
XE2 teb WL_END VDDL VSS inv_m
* SAE = trip and RD; its line carries 16 sense-amplifier tails and ~40 fF of wire (~80 fF),
* driven by three lndrv in parallel: edges set by the speed, peak <= ~0.6 mA fast
XS0 trip RD sb VDDL VSS nand2_m
XS1 sb SAE LN LNB VDDL VSS lndrv
XS2 sb SAE LN LNB VDDL VSS lndrv
XS3 sb SAE LN LNB VDDL VSS lndrv
.ends sae_drv
