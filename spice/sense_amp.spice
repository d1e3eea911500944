* sense_amp: the column sense amplifier of Cowslip, a latch with gate inputs (StrongARM type).
*
* SAE low: the tail is off and the reset pfets hold SO, SOB and the inner nodes DP, DN at VDDL
* (SO and SOB within 50 mV of VDDL). SAE high: the input pair discharges DP and DN at rates set
* by BL and BLB, the cross-coupled latch takes the difference and resolves. V(BL) > V(BLB):
* SOB falls to VSS and SO stays high; V(BL) < V(BLB): SO falls and SOB stays high. SO and SOB
* each drive one NAND2 input of the data-out latch (~2 fF) and ~3 fF of wire; both high holds it.
*
* LN (a level, 1 = low-noise speed) sets the reset strength. Each side has one reset node (RSO,
* RSOB) fed from VDDL by a weak finger that is always on (long pfet, gate on VSS) and by a strong
* finger (pfet gated by LN, on only in the fast speed); two small SAE-gated pfets connect that
* node to the output and to the inner node of the same side. The SAE-gated switches are small,
* so the charge their channels take when SAE falls comes mostly from the reset node, not from
* VDDL; the fingers set the reset current, and LN = 1 leaves the weak finger alone.
*
* Figures from tests/cases/sa_timing.sp (fast: SAE edges ~0.1 ns, LN = 0; LN: SAE edges ~1 ns,
* LN = 1; 100 mV input), at tt, 1.8 V, 27 C unless a corner is named (the same deck with that
* section of the kit's models, its temperature and supply):
*   decision, SAE at 50% to SOB at 50%: 0.17 ns fast, 0.32 ns LN (0.20 / 0.41 ns at ss, -40 C,
*     1.62 V)
*   peak current from VDDL, one SA, reset (SAE falling): 57 uA fast, 14 uA LN; at ff, -40 C,
*     1.98 V: 91 uA fast, 22 uA LN (16 SAs together: 1.5 mA fast, 0.36 mA LN at ff)
*   peak current from VDDL, one SA, evaluation (SAE rising: the output that stays high
*     restores its dip through its latch pfet): 98 uA fast, 74 uA LN; 147 / 109 uA at ff.
*     LN does not slow the evaluation.
*   reset done (SOB within 50 mV of VDDL) after SAE falls: 3.3 ns fast, 12.6 ns LN; 5.4 ns
*     and 19 ns at ss and sf, -40 C, 1.62 V
*   charge from VDDL per reset: ~0.1 pC (mostly the input pair's channel and the inner nodes)
*   SAE load about 7 fF (the tail's and the switches' gates)
* benches/sa_offset.sp, tt, fast: input offset sigma 6.7 mV over 50 mismatch samples.
*
* Sizes. Mismatch in the kit is a threshold shift of sigma 3.36 mV*um/sqrt(W*L) for nfet_01v8,
* scaled up for short and narrow devices (x1.4 at L = 0.15 um), and 5.86 mV*um/sqrt(W*L) for
* pfet_01v8. With the inputs near VDDL the input pair runs at a large overdrive, so the latch
* nfets' shift reaches the input nearly undivided (about 0.6 of it): they are sized as carefully
* as the pair. Diffusion ends are 0.29 um deep: ad = as = W*0.29, pd = ps = 2*(W + 0.29).
* Every device is its own instance, so each draws its own mismatch.
.subckt sense_amp BL BLB SAE LN SO SOB VDDL VSS
* input pair: 5 x 0.5 um (2.5 um2, sigma 2.5 mV each); L = 0.5 um keeps the short-channel
* mismatch factor small; its channel is most of the inner nodes' capacitance and of the
* kickback onto the bitlines
XMinp DP BL TL VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMinn DN BLB TL VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* tail: minimum length for a fast start; wider only adds reset charge
XMt TL SAE VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* latch nfets: short and wide (sigma 5.4 mV each, contributing ~3 mV at the input); longer ones
* match better but load SO and SOB with their gates and slow the latch far more (~L^2)
XMnp SOB SO DP VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMnn SO SOB DN VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* latch pfets: strong enough that the output that stays high recovers its dip quickly and the
* latch leaves its balance point fast; their mismatch hardly reaches the input
XMpp SOB SO VDDL VDDL sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMpn SO SOB VDDL VDDL sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* reset, SOB side (DP). Weak finger: 0.42 x 1.5 um, gate on VSS, always on: ~5 uA, the whole
* reset current in LN (done in 13 ns, 19 ns at ss, of the 40 ns cycle); its channel never
* switches, so it adds no charge spike. Strong finger: 0.42 x 0.15 um, on when LN = 0: ~30 uA,
* reset done in 3.3 ns (5.4 ns at ss) of the 10 ns cycle.
XMwb RSOB VSS VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlb RSOB LN VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* switch to SOB: minimum size, so its channel charge is small
XMsb SOB SAE RSOB VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* switch to DP: 1 um long; resetting DP to VDDL (not VDDL - Vt) gives the input pair time to
* build its difference before the latch nfets turn on, and the charge its channel returns to
* DP when SAE rises lengthens that phase, which about halves the latch nfets' share of the
* offset against a minimum switch; it costs ~4 fF on SAE
XMdb DP SAE RSOB VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* reset, SO side (DN): the same
XMwa RSO VSS VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMla RSO LN VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsa SO SAE RSO VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMda DN SAE RSO VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sense_amp
