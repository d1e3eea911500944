* sense_amp: column sense amplifier, a latch with gate inputs (StrongARM type)
* SAE low resets SO and SOB high; SAE high: V(BL) > V(BLB) pulls SOB low, else SO.
* LN = 1 leaves only the weak reset fingers, so the reset's current is small in LN.
* Diffusion ends are 0.29 um deep: ad = as = W*0.29, pd = ps = 2*(W + 0.29).
.subckt sense_amp BL BLB SAE LN SO SOB VDDL VSS
* input pair, 3 x 0.5 um (sigma about 3.2 mV each)
* At 5 x 0.5 um its gate was about 22 fF of a bitline's 40 fF. Every read and write swings the
* bitlines fully (design note 2), so the pair is no larger than the offset row needs.
XMinp DP BL TL VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMinn DN BLB TL VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* tail
XMt TL SAE VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* latch nfets
XMnp SOB SO DP VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMnn SO SOB DN VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* latch pfets
XMpp SOB SO VDDL VDDL sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMpn SO SOB VDDL VDDL sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* reset, SOB side: a weak finger always on, a strong one in the fast speed
XMwb RSOB VSS VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlb RSOB LN VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* switches to SOB and DP
XMsb SOB SAE RSOB VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* DP's switch is 1 um long: the charge it returns to DP when SAE rises lengthens the input
* pair's phase before the latch nfets turn on, which about halves their share of the offset.
XMdb DP SAE RSOB VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* reset, SO side
XMwa RSO VSS VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMla RSO LN VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsa SO SAE RSO VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMda DN SAE RSO VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sense_amp
