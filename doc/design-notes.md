# Cowslip design notes

Each design failure met while building the macro: what was seen, its cause and its fix. Runs are
named by bench and corner; all figures here are schematic unless said otherwise.

The runs named here: T, the first cut's CI; U, a partial run of the second round; W, CI of
f910bd8; X, the single-corner design runs (`signoff sim`) of the round after it; Y, CI of
282d4b7 (stopped before its end); Z, the single-corner design runs of the model's round; AA, CI
of 0c47eda; AB, CI of 870fdae; AC, the single-corner design runs of the round that cut CI's run
time; AD, CI of 965f241; AE, CI of c43a308; AF, the single-corner design runs of the round that
read the launch and judged any pattern; AG, those of the write clock gate and the two-section
edges; AH, CI of ff20b95, with a few single-corner runs beside it; AI, CI of 2555429; AJ, the
single-corner design runs of the round that idled the weak precharge in the fast speed and tried
an LN rail; AK, CI of f300020; AL, the single-corner design runs of the round that gave the rail its second
pole; AM, CI of f2a7b73, stopped in its first benches; AN, CI of a0e72f9; AO, the single-corner design
runs of the round that checked the fine steps at ss and cut CI's time again; AP, CI of d68a127. AQ, the single-corner design runs of the round that gave VDDD and VSSD their packages; AR, CI of that round; AS, the runs of the round that gave the estimator the domain's network, with the estimator run again on run AR's records and tables; AT, CI of that round. AU, CI of that round's last commit; AV, the single-corner design runs of the round that gave the D wires RC-set edges; AW, CI of its first commit, which failed on model_agreement at ff; AX, CI of the commit that gave the estimator the island's admittance; AY, CI of that round's last commit; AZ, the single-corner design runs of the round that tried ctrl's write data replica (`signoff sim` and `make writes`); BA, CI of that replica (commit 0d8e2a9), stopped after 118 minutes; BB, the single-corner design runs of the round that brought the replica back (`signoff sim`); BC, CI of that round. From W on, the macro's figures are schematic with rsb_rail, replica_col and sae_drv
extracted from their layouts.

## 1. The one-shot did not start (ctrl, first cut)
Seen: in a ctrl-alone run at tt the set pulse `s` (about 0.1 ns wide) rose, but `act` never
latched, so WLEN stayed low and no access happened. Cause: the latch node `actb` also drove the
two WLEN lndrv stages, whose long-channel weak fingers put about 17 fF of gate on it; the
oai21 could not move that in the pulse. Fix: the lndrv weak finger became a minimum switch in
series with an always-on long device (input about 5 fF); the latch nodes now carry only the
latch, with two inv_m buffering them to the loads; the pulse is made by two lndrv stages (about
0.3 ns fast, 1-2 ns LN) instead of five minimum inverters.

## 2. The bitlines split by the whole swing before SAE
Seen: bl_diff at tt (schematic): BLB - BL at SAE is about 1.8 V fast and 1.7 V LN. The cell reads
about 144 uA at tt (minimum access device), and a 16-row bitline with the sense amplifier's
input gate is only about 35-40 fF, so a bitline falls at 4-5 V/ns; the trip inverter, the SAE
gate and its drivers take about 0.4 ns after RBL trips. The replica therefore cannot stop the
split at the planned 150 mV. Reads are right (a full-swing read of a cell is no disturb: its
own low node is on that side) and the split row is met, but each read moves up to 16 x 40 fF x
1.8 V = 1.2 pC, above the read budget of 1 pC, and restores it through the precharge.
Fix: open. The ways are a shorter SAE path (fire SAE from the trip inverter through one strong
stage, reads only) and a replica that trips earlier (more pull-down cells, a higher trip
point), or a weaker read path. Tracked in signoff/pending against the read charge budget.

## 3. Whole-macro transients crawled
Seen: a 30 ns whole-macro transient took over 10 minutes. Causes: (a) with the trapezoidal rule
the package inductors ring numerically against the devices' stiff capacitances and the step
shrinks; (b) scratch decks that included the whole standard-cell library spent about 400 s
parsing it (signoff includes only the cells a deck uses). Fix: `method=gear` in the
configuration's [spice] options; decks run through signoff.

## 4. The operating point left latches at mid-rail
Seen: the first operating point drew about 1.1 mA from VDD: bit cells, data latches and the
interface registers sat at their metastable points, and every crossing downstream of them
drew crowbar current. Fix: benches/inc/preset.inc (written by benches/gen_stim.py) presets
every bit cell, data latch, Q receiver, register output and ctrl's latch; the burst benches
check the idle state before they measure.

## 5. The replica cells' pull-up did not match the bit cell
Seen: the replica cells had L = 0.25 for PU; the bit cell uses 0.20. Fix: 0.20, so the replica's
junctions and leakage follow the array.

## 6. The idle-bounce window held no D edge (found by a test)
Seen: tests/test_burst_post.py showed that in the idle cycle's window only A and EN moved; the D
flip of that cycle was launched inside the preceding write. Fix: benches/gen_stim.py gives the
preset read the other data word (a read ignores D), so all of A and D move in the idle window.

## 7. burst_post.py crashed on a short schedule (found by a test)
Seen: a schedule with no enabled, burst or idle_toggle cycle ended in a traceback. Fix: each
lookup raises a clear error.

## 8. Whole-corner runs ran out of memory and time
Seen: with seven whole-macro simulations at once the machine's 24 GB ran out and the kernel
ended three of them; one whole-macro ngspice holds about 3.3 GB, because the kit's binned
transistor models are copied for every instance. A profile of a 5 ns piece (plain ngspice,
`rusage all`) showed the operating point taking about 220 s of 306 s and, in the transient, the
default sparse solver spending half its time factoring. Fix: CI runs signoff with one
simulation per 3.6 GB of memory (6 here); the configuration uses KLU (about 6x faster
factoring) and reltol = 3e-3, and the fast whole-macro decks cap the step at 100 ps; a 70 ns
piece of burst_fast then took 90 s of transient (from 1e-3 and 50 ps: about 100 s for the
transient alone at 3e-3/50 ps, and longer at 1e-3). Skipping the operating point (`uic`) failed:
a kit register's inner node forced a time step of 1e-22 s.

## 9. The return bounced on every clock edge, idle or not
Seen: burst_ln at fs (schematic): 27 mV peak to peak over the burst and 19 mV in the idle cycle,
each peak about 0.5 ns after a CLK rise, idle edges included. Cause: the bench fed the
controller's domain VDDD/VSSD through a bare package of its own; the ungated clock's cells
(clock gate, LN register, clock buffers) bounced that domain by tens of mV, and VSS, whose only
path to the board is its package inductor, followed it through about 1 pF of coupling (the
crossing wires and the deep n-well junction). Fix: the benches put the controller's domain on
the digital supply, as the kit cells that drive the pins already are; the package network of
the specification stays on the macro's own VDD and VSS.

## 10. At tt the low-noise speed never took hold
Seen: burst_ln (schematic) ran with 0.4 ns wordline edges and a 4.6 ns access at tt, but with
3.4 ns edges at ss: LN was 0 inside the macro at tt and 1 at ss. Cause: SPICE names are
case-blind, and the interface's buffered LN-register output was called `ln`, the same net as
the pin LN: the buffer (holding the register's start value 0) fought the pin's driver, and the
winner depended on the corner. Fix: the inner nets are lnd and lnbd; every spice/ file was
scanned for an inner net that differs from a port only by case (none left).

## 11. The return bounces when the registers launch new data (partly fixed, open)
Seen: burst_ln in the whole-corner run (schematic; at tt still in the fast speed, note 10):
the burst's bounce sits within 1 ns after each enabled CLK rise, when the registers launch:
80-90 mV on the checkerboard writes (all 16 D bits flip), 22 mV on reads (A and WE move), none
in the idle cycle. At ff in LN (55.6 mV) each launch's bounce is a ring of about 8 GHz that
starts 0.44 ns after CLK, long before the 1 ns LN edges of the crossing wires have moved much.
Cause: VSS and VDDL form an island that reaches the board only through the packages, so any
net charge that the crossing wires (about 20 fF each, over the substrate, and their receivers)
put into it rings against the packages' inductors. Each pair's senders started from the
register's Q and Q_N, one inverter apart inside the kit cell: the pairs left 73 ps (D) and
90 ps (CK) apart, so the charges of a pair's two wires did not cancel, and above all the
register's fast edge kicks each sender's output through its input devices' gate-drain overlap
(about 70 mV on the wire, in LN too), and the two kicks of a pair came apart in time.
Fix: every pair now leaves one node through two matched stages: the true side through an
inverter (Q_N's own, for the registers; a kit clkinv for the clock) and an lndrv, the
complement through spice/tgdly.spice, an always-on transmission gate, and an lndrv. The skew
is now 4 ps (D) and 23 ps (CK). benches/crossing.sp (new; the interface into 20 fF wires and
matched receivers on an ideal core domain; net charge and current into the core domain, tt,
schematic): net current peak to peak 2282 -> 643 uA fast and 2444 -> 752 uA LN, net charge
in a launch 92 -> 55 fC fast and 43 -> 26 fC LN (the first figures from the same deck on the
previous interface). Open: 26-55 fC is still above the plan's 20 fC an access; what is left is
each pair's rising wire against its falling one (a pfet edge against an nfet edge) and the
remaining kick. The whole-macro bounce after this fix is in the README's results.
Tried on the same deck and dropped: (a) two registers per input, one taking the pin and one
its complement, each side launched from a register's Q (identical paths): worse, 91 fC and
3060 uA fast at tt, 179 fC at ff, since a register's rising and falling Q differ more than Q
and Q_N's one inverter; (b) the lndrv strong pfet 4x the nfet instead of 3x: 151 -> 68 fC fast
at ff but 55 -> 91 fC at tt, with the peak current unchanged at ff (2.6-2.7 mA). At ff the
deck shows 151 fC and 2.6 mA fast with the fix: the falling wire of a pair comes before its rising
one by about 50 ps there, and each pair's register kick still rings. Both are open.

## 12. Accesses lost at ss and at start-up, and a wrong LN read at fs
Seen: march at ss (schematic, rerun after note 10): rows 0-3 pulsed 5 to 8 times for 10
accesses each, and a read miscompared; the March passes at tt, fs and sf. startup at tt and ss:
the read that follows the first write after the ramp never starts. burst_ln at fs (LN): word 5,
written AAAA, reads back with its odd bits 0.
Cause 1 (start-up, from probes of act, s, ckd and WL_END at tt): ctrl set its latch with a
pulse a few gate delays wide, just long enough to flip it: the same deck, run twice with other
saved vectors, lost the read once and took it once, so the outcome sat on numerical noise.
Fix 1: the set is a handshake: s = ckd and not(used), where used = ckd and (act or used) holds
from the moment act has set until the clock falls. s stays high until act has truly set, an
access starts once per clock-high phase, and an edge that comes while WL_END still holds the
latch waits for it instead of being lost. startup at tt then passed (signoff sim, tt).
Cause 2 (march at ss, from the wordline pulse times): with the handshake the March still failed
at ss: every wordline rose 4.4 ns after its CLK edge at best, and the restore of RBL through the
replica's weak precharge alone let WL_END fall only late, so each access started 0.1 to 0.9 ns
later than the one before until an edge's request met a falling clock and was dropped.
Fix 2: the replica column takes the strong precharge (PCB) in the fast speed as a real column
does, and ctrl's matched delay is one replica crossing instead of two (the clock's own path
after it is some eight gate delays longer than the address's predecode). The LN read at fs is
rerun in the whole-corner run after these fixes (README's results).

## 13. Enables at the output of lndrv made the crossings worse (tried and reverted)
Tried, for note 11: lndrv with the strong finger's enables at the output and the input
devices at the rails (so that in LN the off enables part the input's edge from OUT), and the
weak finger's long device at the output. On the crossing deck (tt, schematic) the net current
rose from 643 to 1373 uA peak to peak fast, and in LN the pairs put a net 190 fC into the core
domain: the reordered stacks changed each pair's rising edge against its falling one (the
cause was not analysed further). Reverted; lndrv stays as drawn in its file.

## 14. WLEN was too weak for its load in the fast speed
Seen: burst_fast at sf (whole-corner run after notes 11 and 12, schematic): the fast access was
6.95 ns against 6, and WLEN took 1.22 ns from act at half swing (a linear ramp, limited by
current). Cause: WLEN carries 17 nand3_m gates and its wire, about 110 fF, on two lndrv, each
sized for one 25 fF crossing wire. Fix: two more strong fingers on WLEN, enabled in the fast
speed only. Tried first: four lndrv with their speed input tied to the fast side, so WLEN was
strong in LN too (burst_ln at ss had spent 4.7 ns of its 26.0 ns LN access from act to WLEN).
ln_switch at tt then failed its LN write (16 errors: the 1 bits of word 9 stayed 0): with
WLEN fast the wordline opened while WEP and the precharge's weak finger were still on their
slow LN ramps, and the replica ended the write before the cells flipped. In LN WLEN stays on
the weak fingers; the LN access at ss stays open.

## 15. An LN write at fs does not flip the cell
Seen: burst_ln at fs (whole-corner runs, schematic): word 5, written AAAA over 0000, reads back
with its odd bits 0, and every later check fails from there (136 errors). A probe of the write
(word 5, bit 1; fs, LN; a copy of the bench's deck with more saved vectors): the write driver
has BLB at 0 V by 108.5 ns; the wordline crosses half the rail at 110.5 ns on its slow LN ramp;
the replica trips sae_drv at 111 ns and act falls at 111.5 ns; the cell's high node falls only
to 0.98 V and recovers. The other bitline, BL, falls too: 1.42 V at 110.5 ns, 0.03 V at 112 ns.
Cause: the write driver only pulls one side low and leaves the other floating at its precharge.
Once the wordline opens, the cell reads its old 0 onto that floating side, and at fs (fast
nfets, 105 C) over the slow LN wordline ramp it discharges it fully; with both bitlines low the
cell's low node is held at 0 V through its access device and cannot rise, so it never flips.
Tried: ending LN writes later (two replica cells instead of four on LN writes, replica_col's
rdl): no change at fs, since the floating side is already at 0 V; it stays in the circuit and
lengthens LN writes only. Fix: a cross-coupled pfet keeper on each column's bitlines
(spice/precharge.spice, W = 1 um, L = 0.15 um), each side's pull-up gated by the other
bitline. Once the write driver pulls one side low, the keeper holds the other side at VDDL, so
the cell can no longer discharge it; it is off while both sides sit at the rail, so it takes no
charge of its own, and it never fights the write driver or a read's falling side. Sized by a
dc run of the two paths at fs, 105 C, 1.62 V: 172 uA from a side at 0 V against the cell's
82 uA read current, balancing with the held side near 1.3 V, above the cell's trip. A pfet
stack in the write driver would do the same, but needs WEP's complement from ctrl and VDDL at
the write driver. burst_ln with the keeper: burst_ln_errors 0 at fs (signoff sim) and at every
corner in run T (schematic).

## 16. The March fails at ss: WE taken from the next access (a hold race at the pins)
Seen: march at ss (whole-corner run S, schematic, and again with the keeper of note 15): FAIL
rises at 365 ns, though every wordline pulse matches its enabled edge. The March's record held
the wordlines, done and fail only, so the first guess was the shorter wordline of note 14.
A probe (a copy of the run's deck with signoff's start-up file, more vectors saved, to 480 ns):
the access registered at 355 ns, a read of word 3 (r1), ran as a write: WEP rose with act, SAE
never fired, and Q kept the word read before, so the compare at 365 ns failed. The WE pin
falls just after 345 ns for that read and rises again 0.3-0.4 ns after CLK at 355 ns for the
next access (w0), the moment the gated clock reaches the registers: the WE register took the
new 1. The same deck without signoff's start-up file (ngbehavior=hsa) passed that edge, so the
two paths were level to within numerical noise. Cause: the clock reaches the input registers
through dlclkp_1 and clkbuf_4 (about 0.35 ns after the CLK pin at ss), while the pins were
wired straight to the registers' D: the macro needed a positive hold of about that, and the
bench launches its inputs 0.2 ns after CLK plus a kit buffer, as a fast flop would. Fix: a kit
dlygate4sd3_1 in front of every input register and the clock gate's enable (about 1.0 ns at
ss, 0.5 at tt, 0.35 at ff: twice the clock's insertion), so the hold about CLK is negative at
every corner and the setup grows by about 1 ns at ss (scripts/gen_netlists.py, interface).
march with the delays: pass = 1 at ss (signoff sim) and at every corner in run T (schematic).

## 17. burst_fast's butterfly lost its last point at tt (a bench fault)
Seen: burst_fast at tt (signoff sim, schematic, with the keeper of note 15): snm.py refused the
sweep, which ran 0 to 1.7046 V against the rail's minimum of 1.7394 V, and so every row of the
bench had no value. Cause: the sweep's stop and step pass through ngspice variables of six
digits (1.73936 and 0.0347873); the step rounded up, its 50th multiple passed the stop, and
ngspice left that point out. Run S had not hit it: its minima rounded the other way. Fix: the
step is 0.9999 of the supply over the count, so the last point falls 0.01 % short of the
supply (benches/burst_fast.sp, benches/butterfly.sp, benches/inc/butterfly.inc); snm.py's check
of the sweep's ends is unchanged.

## 18. The crossings rang the island: three attempts
Seen: run T's bounce (73.1 mV at ff in LN against 2 mV) came from the domain crossings (note 11,
design review R3-1). The island (VSS, VDDL, Cd) reaches the board at high frequency only through
the VSS package, so a net charge put into it within a few tens of ps rings it at 4-6 GHz.
To design the crossings on a short deck, benches/crossing.sp and benches/crossing_ln.sp hold the
interface, the crossing wires, the boundary's receivers and senders, rsb_rail and both packages,
and move every input pair and all 16 Q pairs each cycle, all the same way (the hardest pattern);
each prints VSS peak to peak over two cycles. benches/crossing_pair.sp holds one data pair into a
lumped island (VDDL on VSS, 0.5 pF to the board, the return's package), which runs in seconds.
All figures in this note are schematic, from `signoff sim` at tt unless a corner is named.

Attempt 1 (receivers at the domain edge): the cross-coupled NAND receivers moved from ctrl, the
decoder and the write drivers into spice/boundary.spice (xrcv), so that a crossing wire is a
2 fF stub and the island distribution is driven on VDDL; the Q pairs leave one node in qsend.
crossing: 110 mV fast and 84 mV LN. The lndrv senders, sized for a 25 fF wire, now drove a few
fF: their edges were about 0.1 ns, and a register edge kicked each wire through the sender's
gate-drain overlap. In copies of the one-pair deck: a 2 fF stub with ideal complementary ramps
injects nothing, the NAND receiver's gates alone 2.2 mV per pair at 0.3 ns ramps, and the real
senders 6-9 mV per pair: the pair cancelled only where both wires were linear and in step.

Attempt 2 (the load in the sending domain, an even receiver): each sender drives a kit MIM of
3.2 um x 3.2 um in its own domain (VSSD for the inputs, VSS for the Q pairs), which sets its edge
as the 20 fF wire had; the island sees only a 0.5 fF stub and one rxinv (equal 0.42/0.15 nfet
and pfet gates, whose gate charges of a rising and a falling wire nearly cancel), with the latch
behind it. crossing: 10.6 mV fast and 10.7 mV LN.

Attempt 3 (edges set by R and C): a res_high_po of 0.35 um x 10 um (about 10 kOhm) between
each sender and its MIM, so that both wires of a pair follow one RC shape whatever the corner
and the pfet against nfet mismatch of the senders only enters through their on-resistance. The
Q pairs' MIMs are 1.6 um x 1.6 um behind 40 um resistors, since every read charges them from
VDDL. crossing_pair: 0.42 mV fast and 0.24 mV LN a pair (0.60 and 0.40 at sf, the worst);
crossing: 5.56 mV fast (10.2 at ff).

After attempt 3 the sense enable got a weak finger that sets its rise in LN (sae_drv; peak
current of the block in LN at ff 0.90 mA against about 2 mA before), and dout_latch moved to the
domain edge (note 20).
In the whole macro (run W: `.ci/run` on a clean clone, schematic with the drawn blocks
extracted, reltol 1e-3 in the burst decks after note 19): bounce_fast is met at every corner
(4.61 mV at ff, the worst), and bounce_ln is met at tt, ss, fs and sf (1.83 mV at sf, the worst
of them) and missed at ff with 4.65 mV. At ff each access's launch rings the island about 3.5 mV
and each read about 2.3 mV a little later (the sense enable, the sense amplifiers' evaluation and
the Q senders), read from the run's waveforms. Run U, the same design with the configuration's
reltol 3e-3, had read 2.89 mV at ff: the looser tolerance damps the ring (note 19). In run T the
same rows were 73.1 and 67.1 mV at ff.

What is left: the residual of a pair is the receiver's gate charge, which is not the same
function of voltage for the nfet and the pfet, and a few ps of skew between the register's Q and
Q_N paths; 21 input pairs and 16 Q pairs moving the same way add it up. The rows crossing_fast
(at most 1 mV) and crossing_ln (at most 0.5 mV) stay open in signoff/pending. The next step is a
drawn crossing strip with a shield tied to the sending domain under the stubs and a
reduced-swing pair into a sense-type receiver.

## 19. CI's integration settings read the LN bounce low
Seen (design review R3-5): the island rings at 4-6 GHz, and gear with a coarse step damps it.
burst_ln at tt (schematic, the design of note 18's attempt 3): CI's settings (gear, reltol 3e-3,
100 ps step cap, written at 20 ps) gave 1.52 mV; the same deck with reltol 1e-3 (same cap,
written at 5 ps) gave 1.76 mV, +16 %. Of that, 3 % is the 20 ps writing step (the 1e-3 run
read 1.71 mV at every fourth point), the rest the tolerance; reltol 1e-3 took 8 % more time
points. On the crossing bench (fast, tt) a global 10 ps cap read 4.72 mV against 5.56 mV with a
5 ps cap.
Fix: burst_ln and burst_fast set reltol 1e-3 in their decks, and burst_ln writes every 10 ps.
Not done: the repeat with a 5 ps cap over the whole of burst_ln (`make finestep`) was started and
stopped unfinished: at 5 ps the deck needs about 110,000 time points, some 2.8 hours on this
machine, and it could not run beside the whole-corner runs in memory. Breakpoints every 5 ps
(a PULSE or PWL source) are no cheaper: ngspice steps about 1 ps after each breakpoint (a test
deck of 10 ns took 8,958 points against 2,000 with a 5 ps cap). So the remaining error of the
100 ps cap on the burst is not measured; the crossing bench's figure suggests that it reads
lower still.

## 20. The island now pays for the crossings' distribution
Seen: burst_fast at tt after note 18's attempt 2 (schematic, drawn blocks extracted): i_vdd
470.5 uA against 350 (346.9 in run T). Cause: the receivers at the domain edge drive the island's
distribution of 21 pairs from VDDL, and the Q senders charge their edge-setting MIMs from VDDL;
in run T the interface charged the long crossing wires from VDDD, which the row does not count.
About 1.2 pC a cycle moved onto VDD.
Attempts, each on burst_fast at tt:
1. Distribution wires estimated again from the floor plan (about 40 um of metal 2 and the gates,
   10 fF instead of 20) and the Q senders' MIMs 1.6 um x 1.6 um behind 40 um resistors (5 fF
   instead of 20): with 2., 398.5 uA (run U: the whole-corner run of that design, stopped after
   its bursts).
2. The sense amplifier's input pair from 5 x 0.5 um to 3 x 0.5 um: its gate was about 22 fF of a
   bitline's 40 fF, and every access swings one bitline of each column fully. sa_offset at tt
   (50 samples): 8.54 mV (6.75 before; 10.49 with 2 x 0.5 um, rejected for its margin).
3. dout_latch moved to the domain edge beside qsend, so that the sense outputs SO and SOB are the
   long wires (their fall loops within the island, their rise is the sense amplifier's reset)
   and the read path loses a driver onto a long wire, which was slow in LN.
The row stays open in signoff/pending with the figure of the latest whole-corner run. What is
left to win is the read charge (note 2, design review R3-7): the wordline cannot end at 150 mV
of split with a replica loop of this length.

## 21. The crossings of the ranges (make ranges)
Each block's shortest bench at slow and cold (the locked ss: 1.62 V, -40 C, res and cap high),
fast and hot at low supply (ff_hot_low: ff, 1.62 V, 105 C), and the passives against the
transistors (ff_rc_high: ff, 1.98 V, -40 C, res and cap high; ss_rc_low: ss, 1.62 V, -40 C, res
and cap low). One run, `make ranges` on the design of run W (benches/ranges/); the macro's
benches are schematic, the three drawn blocks' own benches extracted, no mismatch.

| bench, figure | ss | ff_hot_low | ff_rc_high | ss_rc_low | row |
|---|---|---|---|---|---|
| crossing, bounce_mv | 4.62 | 4.85 | 5.75 | 7.34 | at most 1: missed, listed |
| crossing_ln, bounce_ln_mv | 4.08 | 3.04 | 4.27 | 6.02 | at most 0.5: missed, listed |
| bl_diff, read_errors | 0 | 0 | 0 | 0 | met |
| bl_diff, dv_mv / dv_ln_mv | 1552 / 1529 | 1529 / 1525 | 1880 / 1828 | 1546 / 1522 | met |
| butterfly, snm_mv | 387 | 319 | 411 | 387 | met |
| sa_offset, offset_mv | no decision | 0.06 | 0.06 | no decision | see below |
| rsb_rail_tau, tau_ns | 6.27 | 4.98 | 5.61 | 4.18 | met |
| replica_col fall, rbl_fall_ns | 0.328 | 0.139 | 0.100 | 0.310 | met |
| sae_drv delay, sae_delay_ns | 0.381 | 0.238 | 0.153 | 0.355 | met |

ss_rc_low is the worst corner of the crossings (low res and cap make the senders' RC edges
faster). The sense amplifier's offset search did not resolve at ss and ss_rc_low: with its
inputs a few mV apart at -40 C, the latch is still near balance at the bench's 3 ns end, so the
search stops with an error. The macro's reads at these corners are right (bl_diff above;
burst_ln and burst_fast at ss in run W), since every read swings the bitlines fully. The case
is listed in signoff/pending (sa_offset_cold); its mend is a longer decision window in the
bench or a stronger tail at low temperature, with the offset row kept at tt as locked.

## 22. Each whole-macro operating point took five minutes (CI's run time)
Seen (design review DR-11; run W took 446 CPU-minutes against the 200 aimed at): a 60 ns
piece of march at tt (`rusage all`, run X) spent 360 s of its 419 s in the operating point, in
201 iterations, 1.8 s an iteration against 16 ms in the transient. A profile (perf; the
binary has no symbols) put 90 % of the time in one loop over the node list with a matrix look-up
for each node, which is how ngspice clears an `.ic` node's row in each load of the operating
point: about 670 `.ic` nodes times 29,711 nodes a load. The loop went away with the `.ic` lines.
Fix: benches/inc/preset.inc (benches/gen_stim.py) holds each of those nodes to its level
through 100 ohm (a B-source whose conductance follows a PWL source) and lets go between 0.5 and
1 ns, before any bench's first edge. burst_fast's operating point then took 6 s instead of
300 s; its initial solution agrees with the `.ic` one within 4 mV on each of the 2,200 nodes
of the macro (march's `.ic` start against burst_fast's preset start), and burst_fast
at tt and ss gave the same figures as run W (bounce 1.73 and 0.94 mV, access 4.30 and 7.90 ns,
run X).
Seen too: d_cosim is an XSPICE 'A' device, and ngspice then lowers trtol from 7 to 1 for the
whole circuit ("Reducing trtol to 1 for xspice 'A' devices"), so the March alone ran under a
tighter step control than every other bench. Fix: march.sp sets `xtrtol=7`, what every other
bench runs with. With both fixes the March at tt took 14.9 minutes beside three other
simulations (29 in run W), and it passed at tt, ss and ff (run X).
Tried and dropped: device bypass (`.options bypass=1`). burst_fast at tt took 21 % fewer CPU
seconds with figures within 0.7 % (bounce 1.718 against 1.730 mV, access 4.325 against 4.296 ns),
but startup at tt then failed, with 11 wordline pulses in every row on the slow supply ramp: a
device whose voltages creep keeps a stale evaluation. No bench uses it.
Not done: a coarser step cap on the crossing benches, whose ring is the figure (note 19: a
10 ps cap read 15 % low).

## 23. access_fast misses at ss: three attempts
Seen: burst_fast at ss (run W and run X, schematic with the drawn blocks extracted), 7.90 ns
against 6; at sf 6.31 ns. Stage times of the slowest read at ss (run X, from the pin's CLK at
half VDDD to each node at half VDDL): act 3.17, WLEN 3.99, WL 4.78, RBL 5.51, QL 6.59, Q 7.90 ns.
The input crossing takes 1.96 ns of it (crossing bench at ss: clock gate and buffer 0.35, the
sender and its RC 0.79, receiver and latch 0.48, the distribution driver 0.33), ctrl's latch
and matched delay 1.2 ns, the read data's way out 1.31 ns. The four burst reads slow down one
after another (Q at 7.28, 7.55, 7.77, 7.90 ns), all of it between RBL and QL.
Attempts, each burst_fast at ss (run X):
1. ctrl clocked from the boundary latch's outputs (its own clock latch taken out) and the
   matched delay's MIM from 3.2 to 2.2 um square: wrong reads, three wordline pulses for two
   enabled edges in row 0. Reverted; ctrl's latch and delay stay as they are.
2. The edge-setting resistors halved (clock wires 10 to 5 um, Q wires 40 to 20 um): 7.57 ns, the
   bounce 1.00 mV (0.94). Not kept: it misses the row still and spends the crossings' margin.
3. 2 and the sense amplifier's tail from 1.5 to 3 um: 7.87 ns. RBL to QL grows read by read,
   0.76 to 1.39 ns, faster than with the narrow tail: the slowdown is in the sense amplifier and
   the data latch over a burst, not in the crossings.
The row stays pending with run W's figure. What is left: find why RBL to QL grows over a burst
(the sense outputs' reset or the bitlines' precharge between fast reads, at the rail's low
point), then a receiver that keeps its pair balanced with fewer stages.

## 24. CI's step read the LN launch ring 11 % low (make finestep)
Seen: `make finestep` at tt (run X, schematic with the drawn blocks extracted, the design of run
W): burst_ln with a 5 ps step cap everywhere and written every 5 ps read 1.919 mV; the same deck
with CI's settings (gear, reltol 1e-3, 100 ps cap, written every 10 ps) 1.716 mV, 10.6 % low. The
5 ps run took about 2 hours. Cycle by cycle the difference is the launch ring's trough, 0.6 to
0.7 ns after each CLK rise (-0.63 mV against -0.46 mV); the read event's peak near 7.8 ns
differs by 2 %. A finer global cap did not mend it: 50 ps read 1.603 mV and 25 ps 1.645 mV (run
X), at 1.5 and 2.5 times the CPU time; between the cap and the LTE control, gear's steps across
the 4-6 GHz ring stay coarse and damp it by an amount that does not fall steadily with the cap.
Fix: burst_ln's stimulus (benches/gen_stim.py, `comb`) adds a PWL source on its own node with a
breakpoint every 20 ps from 0.1 ns before to 1.6 ns after each CLK rise, so that ngspice steps a
few ps across every launch ring and keeps the 100 ps cap elsewhere. burst_ln at tt then read
1.862 mV, 3.0 % under the 5 ps run, for 35 % more CPU time (870 s against 645 s, run X).
Not checked: burst_fast, whose row has more margin (worst 4.61 mV against 6), keeps CI's plain
settings; its launch ring is likely read low by a similar amount. The fine deck of `make
finestep` now carries the comb too.

## 25. The model's bounce misses the transistors' by up to 60 % (model_agreement)
Seen: the model bench (`model/bench.py`; blocks and rsb_rail extracted as in every bench). The
transistors' own short LN burst (benches/inc/stim_model_ln.json: two checkerboard writes and
their reads) bounced 1.59 mV at tt (run Z). The model and the estimator on the same schedule
gave 2.87 mV (+80 %) in the first cut, against the row's 30 %. The tone from the long record was
-79.1 dBV at tt (stretch row, at most -70).
Attempts:
1. First cut (model/blocks.py and estimator.py): one triangle per event with the main lobe's
   charge and peak. A pair's current into the island's VSS is a doublet, and its main lobe
   alone counted as net charge. qsend's 33 fC a pair from VDDL was left out. +80 % at tt.
2. Both lobes of a doublet where the smaller holds at least 10 % of the charge, and q's VDDL
   charge as a line of its own (blocks.fit_lobes; the waveform table may now hold several
   lines an event). Run AA: +143 % at tt, +141 at ff, +64 at sf, +56 at fs, +127 at ss. Each
   part alone at tt (estimator on run Z's record): the crossings' lines 2.57 mV and the VDDL
   lines 2.12 mV, each more than the transistors' whole 1.59 mV.
3. Each pair's rising and falling edge at half weight (blocks.both_edges), where attempts 1
   and 2 took the worse edge for every pair that moved: in a checkerboard half the pairs rise
   and half fall. With the blocks run again at each corner and the estimator on run AA's
   model records (run Z), against run AA's transistor bursts: tt 2.54 mV against 1.59
   (+60 %), ff 5.68 against 3.54 (+61 %), sf 2.24 against 1.95 (+15 %), fs 1.80 against 1.65
   (+9 %), ss 1.45 against 1.42 (+2 %). Run AB, the model bench itself at every corner, gave
   the same figures.
What remains, from the two VSS waveforms at tt: the launch ring now matches the transistors'
within about 0.1 mV, and the error is at the end of each read. There the bitline event alone
adds 1.2 mV, and the estimate peaks at 1.6-2.0 mV about 0.4 ns before the transistors'
0.9-1.1 mV. The column deck's island is ideal, so it has none of the island's own capacitance
and damping, and its sense enable comes from its own replica, not the macro's. Next: take the
island's impedance from the macro's netlist (an AC run between VDDL, VSS and the digital
domain) into the estimator's deck, and time the read's column current from the macro's SAE.
The row stays pending with three attempts.

## 26. A circuit fault on the model needs a row that holds (fault_circuit_model)
Seen: the model bench's binding row, model_agreement, is unmet (note 25), so a fault caught by it
would prove nothing, and a fault reruns its row's bench at every corner: the whole model bench
is about 10 CPU-minutes a corner.
Fix: the rail that the estimator drives is measured alone by model/rail.py (signoff's bench
`model_rail`): the estimator's own deck (rsb_rail as drawn and extracted, the package, the deep
n-well junction) with one access of the 2 pC write budget on VDDL, read for VDDL's droop and
for the time constant of its recharge. Two project rows hold it to the rail's budgets (tau at
least 3.5 ns, droop at most 70 mV). In run AC (`signoff sim`, drawn rail extracted) tau was
4.86, 6.27, 3.65, 5.03 and 5.19 ns and the droop 56.0, 51.2, 61.0, 56.1 and 56.3 mV at tt, ss,
ff, fs and sf, in seconds a corner. The planted fault tests/faults/cd_row_missing.patch draws
Cd one row of MIM units short (11 units instead of 17); on a patched copy (run AC) tau fell to
3.22, 4.14, 2.42, 3.33 and 3.44 ns, below 3.5 at four corners, and the droop rose to 74-86 mV,
above 70 at all five. Run AD gave the same clean figures, and signoff's fault check caught the
patch on model_rail_tau.

## 27. The burst benches' CPU time: device bypass and burst_fast's idle start
Seen: the three whole-macro bursts took about 164 of CI's CPU-minutes (burst_ln 84, burst_fast
51, ln_switch 29, CI of 24de2a7). ngspice's own counts for burst_fast at tt (`rusage all`, run
AC): 2,864 time points, 12,290 Newton iterations and 200.7 s of device loads in a 267.4 s
transient, about 16.5 ms a load.
Fix: `.options bypass=1` in burst_ln, burst_fast and ln_switch, where a device whose terminal
voltages moved less than the tolerances keeps its last evaluation. The configuration still
leaves it off, since startup's slow supply ramp fails with it (note 22). burst_fast idles 30 ns
before its first access, not 50 (gen_stim.py `burst`, at least 20 ns and two clock edges): at
tt and ff the rail, the idle current and the data latches had settled within a microvolt by the
second idle edge. burst_ln keeps its two 40 ns idle cycles, since the LN register takes LN = 1
at the first edge and the rail settles from that switch in the second. With both changes
burst_fast at tt took 2,598 time points, 11,455 iterations and 147.7 s of loads (12.9 ms a
load) in 209.7 s, 22 % less.
Figures before and after (run AC, schematic with the drawn blocks extracted, CPU seconds beside
other simulations, repeatable to about 10 %):

| bench, corner | CPU s | bounce_mv | t_access_ns | i_vdd_ua | snm_mv | errors |
|---|---|---|---|---|---|---|
| burst_ln tt | 809 / 703 | 1.8619 / 1.8495 | 8.879 / 8.873 | 112.6 / 113.1 | | 0 / 0 |
| burst_ln ff | 946 / 872 | 4.6431 / 4.6906 | 5.718 / 5.726 | 122.1 / 122.1 | | 0 / 0 |
| burst_fast tt | 367 / 309 | 1.7301 / 1.7338 | 4.296 / 4.326 | 402.2 / 403.3 | 394.1 / 394.0 | 0 / 0 |
| burst_fast ff | 649 / 527 | 4.5158 / 4.4664 | 2.833 / 2.840 | 445.4 / 445.7 | 411.1 / 411.1 | 0 / 0 |
| ln_switch tt | 394 / 344 | | | | | 0 / 0 |

The bounce moves by about 1 % each way (burst_ln +1.0 % at ff and -0.7 % at tt, burst_fast
-1.1 % at ff, of which the shorter idle start alone gives +0.3 %). That is the size of the
difference between any two runs of these decks: the burst's worst peak to peak moves by about
1 % and a single cycle's read peak by up to 7 % after a change as small as the idle start.
Not done: burst_fast's butterfly, a 50-point dc sweep of the whole macro with its supplies at 0,
takes about 73 s at tt and 250 s at ff, where ngspice falls back to gmin stepping at each point.
Releasing the preset, powering the macro, or zeroing its sources through `alterparam` and `reset`
each stepped gmin at every point too, and itl2 = 400 did not help. ln_switch's first idle cycle
could also go, but tests/test_burst_post.py names its reads by edge.

## 28. The crossing benches and bl_diff stepped finely where nothing moved
Seen: crossing and crossing_ln ran at a global 5 ps step cap over 35 and 56 ns (7,089 and 11,289
time points at tt), while VSS rings only for about 1.5 ns after the launch, the Q flip and the
clock fall of each cycle. bl_diff ran 80 ns at its 50 ps cap, with 15 ns of idle before the fast
read and 25 ns between setting LN and the LN read, though its start state settles within 2 uV
by 2 ns.
Fix, the crossings: the step stays fine only over the events of the two measured cycles
(gen_stim.py `crossing`). A window source is on from 0.1 ns before each CLK rise to 1.6 ns
after that cycle's Q flip, and from 0.1 ns before to 1 ns after its clock fall. Inside it a
30 GHz sine and cosine on two 1 pF capacitors hold gear's steps near 4 ps through the
truncation-error control, with no breakpoint, and elsewhere the cap is 100 ps. A comb of
breakpoints every 20 ps with a 100 ps cap read 2.0 and 4.4 % low at tt, since ngspice restarts
at first order after each breakpoint.

| bench, corner | 5 ps cap | window, 100 ps cap | 2 ps cap | 1 ps cap |
|---|---|---|---|---|
| crossing tt | 5.500 mV, 209 s | 5.505 mV, 130 s | | |
| crossing_ln tt | 4.034 mV, 315 s | 4.029 mV, 154 s | | |
| crossing ff | 10.440 mV, 188 s | 10.769 mV, 113 s | 9.187 mV, 285 s | 11.212 mV, 945 s |
| crossing_ln ff | 7.767 mV, 302 s | 8.124 mV, 148 s | | |

At tt the window agrees with the 5 ps cap within 0.1 %. At ff the figure has not converged in
the step: the fixed caps of 5, 2 and 1 ps read 10.44, 9.19 and 11.21 mV, with the worst peak
in different cycles, and the window's 10.77 mV lies within 4 % of the 1 ps run (run AC,
schematic). Both rows stay far from their limits of 1 and 0.5 mV.
Fix, bl_diff: the fast read's clock rises at 4 ns, LN is set at 17 ns and the LN read's clock
rises at 32 ns, each figure keeps its time after its own clock, and the run is 52 ns. The
50 ps cap stays (100 ps read dv_mv 4 % low). At tt and ff, with no mismatch and with three
samples, every figure agrees within 0.04 % and read_errors stays 0; at ss, sf and fs SAE fires
3.5 to 4.9 ns after the fast clock and 7.5 to 12.9 ns after the LN clock, inside the windows.
Three samples took 46 s instead of 56 at tt and 55 instead of 67 at ff (run AC): about 10 s of
each sample goes to expanding the kit's device models before the transient.

## 29. The March at ff took three times its tt time: Newton iterations
Seen: in CI the March (480 ns of the whole macro with the controller in d_cosim) took 11
minutes at tt and 30-32 at ff. ngspice's counts over the whole transient (`rusage all`, run
AC, the same deck at both corners):

| | tt | ff |
|---|---|---|
| time points (rejected) | 5,758 (115) | 7,900 (836) |
| Newton iterations | 28,633 | 83,915 |
| iterations a point | 5.0 | 10.6 |
| transient CPU | 614 s | 1,731 s |
| device loads | 474 s | 1,389 s |

From 60 ns on, the quiet part of each cycle takes the same 2,235 points at every corner, all at
the 100 ps cap. ff adds 932 points in the 3.6 ns after each CLK rise and 494 in the 1.1 ns after
each fall, and each of its points needs twice the iterations. d_cosim's breakpoints add little:
the 0.5 ns before each clock edge holds 349 points at tt and 348 at ff. No run reported a
time step too small. The cost is the fast corner's sharper edges under gear's error control,
not the controller.
Fix: `.options bypass=1` in march.sp, as in the bursts (note 27). It leaves the points and
iterations as they were and makes each iteration cheaper (16.6 to 11.7 ms at ff): the transient
took 469 s instead of 614 at tt, 1,317 instead of 1,731 at ff and 531 instead of 778 at sf
(run AC). Every run passed with DONE at 475.376 ns. Wordline edges moved by at most 32 ps at
tt and 108 ps at ff, inside the 120 ps by which a wordline pulse already varies from one access
to the next, and VDDL's minimum moved by at most 1.5 mV.
Not tried: a coarser step cap over the quiet part of each cycle (about 40 % of the points at tt).

## 30. CI's CPU time after notes 27 to 29 (ci_cpu_minutes)
Seen: run AD, CI of 965f241 on a clean clone, passed in 61 minutes of wall time and 287
CPU-minutes, against 428 for the CI of 24de2a7 and 371 in run AA, with every figure as before
within the spread of notes 27 and 29. The benches by their minutes (scripts/run_minutes.py):
march 61 (25 of them at ff), burst_ln 61, model 45, burst_fast 33, bl_diff 24, ln_switch 21,
startup 13, crossing_ln 11, crossing 10, the rest 8. model_agreement moved from 60 to 41 % at
tt and from 61 to 59 % at ff. The model bench's transistor burst is burst_ln's deck and now runs
with bypass: its bounce read 1.81 mV at tt against 1.59 in run AB (+14 %), and within 2 % of
run AB at the other corners, while the model's figures did not move. On burst_ln's longer burst
bypass moved the figure at tt by -0.7 % (note 27). Which reading of the short burst at tt is
nearer a fine step was not measured: a 5 ps run of it is the check to make before the model's
next attempt.
Run AE, CI of c43a308 (documents only changed), gave the same figures in 57 minutes and 270
CPU-minutes. On two cores the run would take about 135 to 145 minutes, still past the
120-minute limit, so the row stays pending.
Attempts at the budget: the start state through conductances and the March's trtol (note 22,
446 to 371 CPU-minutes in run AA), and this round's bypass, shorter runs and windowed fine steps
(notes 27 to 29, 428 to 287 in run AD).
Left: the March at ff (25 minutes, Newton iterations at the fast edges), burst_fast's
butterfly (gmin stepping at every point at ff), the model bench's 240 ns transistor burst, and a
window of fine steps in place of burst_ln's breakpoint comb (note 28 showed the comb reading a
ring 2 to 4 % low on the crossing benches).

## 31. The launch rang at the onset of each crossing edge (R4-1, R4-8): attempt 1
Seen: crossing_ln at ff (run AF, the interface, every wire and receiver, rsb_rail extracted and
the package), with the wires saved and one group of pairs moving at a time; the clock pair moves
in every run. The rising launch is the registers going to 1 (CLK at 24 ns), the falling one to 0
(CLK at 40 ns). Times are after CLK at the pin.

| pairs moving | VSS p-p over the launch, rising / falling | VSS extremes | wires leave the rail | gate-drain step | wires at mid-swing | receivers at mid-swing |
|---|---|---|---|---|---|---|
| clock alone | 0.22 / 0.22 mV | +0.29, +1.48 ns | +0.36 ns | 37-57 mV | +1.02-1.16 ns | +1.40-1.51 ns |
| 16 D | 3.08 / 6.19 mV | +0.44-0.50 ns | +0.48-0.51 ns | 35-54 mV | +1.13-1.28 ns | +1.83-2.05 ns |
| 4 A | 0.90 / 1.55 mV | +0.44-0.50, +1.62 ns | +0.48-0.51 ns | 34-54 mV | +1.13-1.28 ns | |
| WE | 0.27 / 0.39 mV | +0.44-0.50, +1.54 ns | +0.48-0.51 ns | 34-54 mV | +1.13-1.28 ns | |
| all 21 | 4.03 / 8.12 mV | +0.44-0.50 ns | +0.48-0.51 ns | 35-54 mV | +1.13-1.28 ns | +1.83-2.05 ns |

VSS peaks when the data wires leave their rails, not when they cross mid-swing or when the
receivers switch, which move it by under 0.3 mV. Each pair adds about 0.2 mV on the rising launch
and 0.39 mV on the falling one. The 16 Q pairs' flip, 0.3 of a period after CLK, rang 3.5 mV in
every run.
Cause: each wire's edge was one RC section (res_high_po 0.35 x 10 um into a 3.2 x 3.2 um MIM),
whose current is largest at the first instant. The island-side charge of the stub and the
receiver's gate follows it, so the return current steps at the onset and the package inductance
rings. The two wires of a pair do not cancel it, since their gate-drain steps (35 against 54 mV)
and their receivers' gate charge differ with the direction.
Attempt 1 (runs AF and AG): a second section on every wire, so that each edge starts smoothly.
The input wires got res_high_po 0.35 x 6 um, a 2.6 x 2.6 um MIM, 0.35 x 6 um and a 2.6 x 2.6 um
MIM, the same on both wires of a pair (scripts/gen_netlists.py), and qsend's read data wires
0.35 x 24 um and 1.3 x 1.3 um twice. bl_diff's senders and the model bench's block decks follow.
On the 16 D pairs alone at ff the launch fell from 3.08 / 6.19 mV to 2.36 / 3.76 mV with two
sections of 5 um and 2.26 um, and to 1.73 / 2.16 mV with 6 um and 2.6 um (run AF). With every
pair, R4-2's stimulus (note 32) and both senders laddered (run AG):

| crossing_ln, ff | launch, rising / falling | Q flip | the row |
|---|---|---|---|
| one section (run AD) | 4.03 / 8.12 mV | 3.5 mV | 8.12 mV |
| two sections (run AG) | 2.11 / 2.53 mV | 1.56 / 2.10 mV | 3.08 mV |

crossing at ff went from 10.77 to 4.37 mV. After the change VSS has its minimum at the wires'
onset (+0.48 ns) and its maximum at +1.70-1.77 ns, when the data receivers switch: the
receivers' input charge is now as large a part as the onset. But the two MIMs held 32 % more
charge than the one before, and in LN the driver's weak finger sets the edge, so access_ln at
ss went from 17.25 to 18.75 ns (CLK to act +1.12 ns, QL to Q +0.57 ns), past its 18 ns.
Kept instead (run AG): the same total MIM as one section, 2.26 x 2.26 um twice with 0.35 x 6 um
on the input wires and 1.13 x 1.13 um twice with 0.35 x 24 um on qsend's. At ff in LN the launch
reads 2.62 / 3.42 mV and the Q flip 1.68 / 2.42 mV, crossing_ln 4.02 mV and crossing 5.37 mV; at ss access_ln 17.43 ns, access_fast 7.66 ns (7.88 before) and
burst_fast's bounce 0.88 mV, with no errors.
Attempts 2 and 3 (run AG, crossing_ln at ff, every input wire, on attempt 1's 2.6 um sections):
three sections of 0.35 x 4 um and 2.1 x 2.1 um read 2.94 mV, and two slower sections of 0.35 x 8
um and 2.6 x 2.6 um read 2.74 mV, against 3.08 mV. VSS's maximum stayed at 1.86-1.87 mV in all
three, set by the Q flip and the receivers' switching, while its minimum at the onset fell from
-1.23 to -1.06 and -0.87 mV. Neither was kept: they leave the row where it was and slow every
crossing further.
A receiver switching at mid-swing (run AH, every rxinv with its pfet 0.84/0.15 and its nfet
0.42/0.30, equal gate areas but twice the old one's) read 6.28 mV on crossing_ln at ff against
4.02 mV: the gate charge grew with the area, and it matters more than where the receiver
switches.
Left: a receiver whose input charge is odd about mid-swing without more gate area (R4-8), the
same for the Q receivers, and then a gentler onset. The launch ring of 0.8 mV and the crossing rows stay open
in signoff/pending.

## 32. Every read moved the D pairs (R4-2)
Seen: the 16 D registers took every enabled edge, so a read whose D pins had changed since the
last access moved D pairs across the domain edge and the D distribution on VDDL. On the solid
pattern (note 34) every access moved all 16 pairs: bounce_ln_solid 2.79 mV at tt and 5.78 mV at
ff (run AF).
Fix: a second latch clock gate (dlclkp_1, its enable an and2_1 of the delayed EN and WE) with its
own clkbuf_4 clocks the D registers on write edges alone; the gated clock keeps the WE and A
registers and the clock pair. D's setup and hold are those of the other inputs, since its delay
cell and clock path are alike; EN and WE reach the write gate through the and2_1 as well, which
adds its delay to their setup. The model (model/cowslip.sv) registers D on writes only, and the
model bench's pair deck clocks its data register from the write gate with 15 registers' load.
The crossing benches hold WE high from before their first measured edge, so that both measured
edges are writes: the first moves every input pair, the second A and D back (a read would move
no D pair now).
With note 31's first edges (run AG, 2.6 um sections): bounce_ln_solid 1.56 mV at tt and 4.07 mV
at ff (before qsend's second section), burst_fast at tt bounce 1.73 to 1.34 mV, access 4.33 to
4.43 ns, supply current 403 to 385 uA; bounce_ln 3.24 mV at ff and 1.17 mV at sf.

## 33. CI's CPU time: the butterfly on a circuit of its own, and the idle start back to 40 ns
Seen: burst_fast's read butterfly swept the whole macro with its supplies at 0, and ngspice
stepped gmin at every one of its 50 points: 59 s at tt and 200 s at ff, about 14 of CI's
CPU-minutes in run AE. `option rshunt` before the sweep did not stop the gmin stepping.
Fix: after the transient, the deck writes the bit cell's two halves as a circuit of its own
(benches/butterfly_circuit.py takes signoff's header lines from the run's deck, so the corner's
models, temperature and supply are the same) and sources it; the sweep then takes 0.03 s, so it
runs 400 points. burst_fast at tt read snm_mv 394.36 mV against 394.0 with 50 points on the
macro (run AF), and every burst figure was unchanged.
Seen too: note 27 cut burst_fast's idle start to 30 ns (first access 35 ns after the start),
below the 40 ns that every whole-macro bench must idle (design review DR-8). gen_stim.py now
takes the idle cycles from one rule (the first access at least 40 ns in), so burst_fast idles
45 ns again; burst_ln keeps 100 ns.
The model bench (run AF, alone on the machine, user and system CPU): 571 to 443 s at tt and 547
to 470 s at ff. The crossing pair deck keeps its fine step only over its measured launches
(note 28's window, 100 ps cap elsewhere; 10,056 to about 4,300 time points), and the transistor
burst stops 0.1 ns after its bounce window (220 ns of 240). Every block delay moved by 0.06 % or
less, the crossing currents' peaks by 0.6 % or less, and the launch lobes' peaks by up to 2.5 %;
those lobes alone moved model_agreement from 40.8 to 38.9 % at tt and from 57.8 to 58.4 % at ff.
The lobes have not settled in the pair deck's step (the model's bounce at tt: 2.542 mV with a
global 5 ps cap, 2.513 with the window, 2.577 with a 60 GHz window, 2.645 with a 2 ps cap).
Dropped: bypass in the block decks (wl_to_sae_ln -0.8 %, precharge_ln -1.4 %, two LN launch
lobes changed sign) and windows on the column deck (bitline_ln's peak moved 1.4 to 2.2 %).

## 34. The burst benches judged only patterns that flip every bit (R4-9)
Seen: burst_post.py counted a bit that a read left as it was as an error, so a burst was judged
only where every read flipped every bit.
Fix: every Q bit is checked at each read against the word that the schedule last wrote at that
address, the access is timed on the bits that move, and a burst whose reads move no bit is an
error (tests/test_burst_post.py holds reads that keep some bits, right and wrong). On the CI
outputs of run AE the new script prints every figure digit for digit as before. A short
solid-pattern LN burst (benches/burst_ln_solid.sp: words 0 and 1 written FFFF and 0000, then both
read, every read flipping all 16 Q bits) runs at tt and ff beside the checkerboard row, with
rows bounce_ln_solid (at most 2 mV) and burst_ln_solid_errors.

## 35. The March at ff: nothing cheaper kept (ci_cpu_minutes)
Seen: the March's 25 minutes at ff (note 29). Measured on a 120 ns piece of march.sp at ff and
tt (run AF, `rusage all`, wordline edges at half VDDL and VDDL's minimum against the same piece
unchanged):

| change | corner | iterations | points (rejected) | CPU s | largest wordline edge shift |
|---|---|---|---|---|---|
| none | ff | 13,437 | 1,602 (114) | 266 | |
| itl4 = 30 | ff | 13,437 | 1,602 (114) | 238 | 0 |
| abstol = 1e-10 | ff | 13,559 | 1,611 (116) | 233 | 104 ps |
| vntol = 1e-4 | ff | 13,328 | 1,608 (110) | 219 | 85 ps |
| xtrtol = 14 | ff | 13,767 | 1,556 (74) | 251 | 97 ps, VDDL's minimum -4.4 mV |
| 50 ps cap | ff | 11,670 | 2,636 (26) | 235 | 146 ps |
| none | tt | 5,707 | 1,422 (18) | 98 (transient) | |
| 200 ps cap | tt | 5,035 | 922 (69) | 101 | 309 ps |
| 500 ps cap | tt | 4,396 | 692 (87) | 83 | 218 ps |
| 1.2 GHz window over each access, 1 ns cap | tt | 5,904 | 1,252 (148) | 120 | 88 ps |

The CPU seconds of runs beside other simulations vary by about 10 %, so the ff rows differ by no
more than that; itl4 left every count the same, so no time point reached the iteration limit.
With d_cosim and its bridges replaced by PWL sources the counts at ff were within 1 % (3,854
against 3,877 iterations over 70 ns), so the controller is not the cause. At ff most points sit
at the 100 ps cap and take 8.4 iterations each; a 50 ps cap halves that but doubles the points.
A coarser cap at tt moves wordline falls by 190 to 310 ps, beyond the 120 ps by which a pulse
varies from one access to the next. Nothing was kept; the idle start stays 40 ns (DR-8).
Left untried: fine steps of about 50 ps over each cycle's events, switched on and off over about
1 ns, with a coarse cap elsewhere, calibrated at ss.

## 36. CI ran out of memory when five bursts started together
Seen: in run AH the five corners of burst_ln started within a second of each other, beside two
small crossing runs of this round, and the kernel ended all five and then burst_fast at ss
(exit code -9). A whole-macro ngspice holds 4.2 GB, and the model bench's own burst up to 5.4 GB,
and scripts/jobs.sh allowed one simulation per 4.6 GB (five on this machine).
Fix: one simulation per 5.4 GB, four here. Each simulation's CPU time is the same, and the wall
time grows: run AI passed in 68 minutes and 260 CPU-minutes (287 in run AD; README, Run time).

## 37. The model agrees with the transistors after this round (model_agreement)
Seen: in run AH, with the write clock gate and the two-section edges of notes 31 and 32, the
model bench read bounce_error_pct 22.9 % at tt, 23.2 at ss, 19.3 at ff, 2.7 at fs and 27.0 at
sf, all within the row's 30 % (three attempts on the old circuit in note 25: 60 % at tt and
61 % at ff). Which of the two changes moved it, and how the two VSS waveforms now compare
beyond their peak to peak, was not measured. The cause that the review named (R4-6, the
island's coupling through the stubs, receivers and Q wires) is not in the estimator's deck yet,
so the agreement may not survive the next change to the crossings.

## 38. CI's CPU time: where a whole-macro transient spends it, and bl_diff with bypass
Seen: every attempt at ci_cpu_minutes so far cut steps or settings; this round read where the
time goes first (run AJ, single runs with `rusage all`).
- Start-up is small: with signoff's start-up file (`ng_nomodcheck`) a whole-macro deck (5,440
  MOSFETs, each with its own copy of the kit's binned models, 4.1 GB) takes about 20 s to expand
  and parse; a bl_diff sample about 2.4 s of its 11 s.
- burst_ln at tt: 11,281 accepted points (216 rejected), 35,063 Newton iterations (3.1 a point)
  and 458 s of device loads in a 682 s transient. Each 40 ns cycle holds about 800 points, idle
  or not: about 540 in the 15 ns after its CLK rise (28 ps apart on average: the comb and gear's
  error control over the island's ring after each edge) and about 260 at the 100 ps cap in the
  rest. A coarser cap over the rest would need breakpoints to hold 100 ps over the slower
  corners' accesses (17.4 ns at ss), and each breakpoint restarts gear at first order with a
  short step, so it was not tried.
- The March at ff with itl4 = 3 (so that a point needing more Newton iterations would end the
  run naming its node) ran past 15 minutes without a report and was stopped; the cause of ff's
  10.6 iterations a point stays unknown (note 35).
Fix, bl_diff: `.options bypass=1`. One sample at tt, ss and ff, beside other runs:

| corner | dv_mv | dv_ln_mv | t_sae1 (ns) | wall s |
|---|---|---|---|---|
| tt | 1711.6 / 1711.3 | 1689.2 / 1689.8 | 6.9169 / 6.9160 | 17 / 13 |
| ss | 1557.0 / 1557.0 | 1529.0 / 1529.7 | 8.9786 / 8.9773 | 17 / 13 |
| ff | 1852.3 / 1848.6 | 1816.0 / 1816.4 | 5.9318 / 5.9330 | 17 / 16 |

Every figure moves by 0.2 % or less; the bench's 110 runs took 21.6 CPU-minutes in run AI.

## 39. The weak precharge line toggled on every fast access (R4-4)
Seen: PCB_W, the weak precharge fingers' line (about 200 fF with its three lndrv), followed the
precharge in both speeds, while in the fast speed the strong fingers on PCB restore the
bitlines alone: about 0.36 pC from VDDL on every fast access.
Fix: ctrl gates PCB_W's drivers with LN (`XQ11`, `XQ12`: pre and LN), as PCB's are gated with
LNB, so PCB_W stays high in the fast speed. replica_col's strong finger already follows PCB, so
RBL's fast restore is unchanged. Run AJ (schematic with the drawn blocks extracted):

| figure | before (run AI) | after (run AJ) |
|---|---|---|
| supply_current, tt | 382.2 uA | 347.5 uA |
| access_fast, tt / ss | 4.290 / 7.662 ns | 4.259 / 7.632 ns |
| bounce_fast, ss | 0.88 mV | 0.92 mV |
| bitline_split, tt (20 samples, least) | 1690.4 mV | 1689.9 mV |
| burst_fast errors, tt / ss | 0 / 0 | 0 / 0 |

supply_current now meets its 350 uA with 0.7 % to spare, short of the 315 uA that the recharge
issue asks for (10 % margin).

## 40. The read's recharge step at ff in LN (R4-3): attempts 1 and 2, not kept
Seen: at ff in LN each read lifts VSS by about 2.2 mV some 5 ns after CLK: the package current
steps to about Q/tau (0.46-0.49 mA peak) as Cd recharges through Md and Rd (tau 3.65 ns at ff).
Both tries switch the rail by LN, so that the fast speed keeps its R: Md's gate moves from VSS
to the island's LN level (Md off in LN), a poly resistor Rln from VDD to VDDL carries the LN
recharge, and Rd is lengthened so that (Md + Rd) in parallel with Rln is the old R. Schematic
rails in a copy of the macro (run AJ); the reference is the same copy with the schematic rail as
built (`rsb_rail0`), and every figure is read on burst_ln. "launch" is VSS's peak to peak in the
2.5 ns after CLK, "recharge" its largest rise over its level before CLK from 2.5 to 19 ns:

| rail | R in LN, ss / ff | writes: launch | reads: recharge | package current peak | bounce_ln ff | bounce_ln ss | access_ln ss |
|---|---|---|---|---|---|---|---|
| as built | 172 / 125 ohm | 2.36-2.46 mV | 2.19-2.27 mV | 0.46-0.48 mA | 3.52 mV | 0.81 mV | 17.47 ns |
| 1: Rln 2 x 1.06 um, Rd l = 3.23 um | 396 / 308 ohm | 2.39-2.51 mV | 0.99-1.13 mV | 0.24-0.25 mA | 2.56 mV | 0.73 mV | 18.12 ns |
| 2: Rln 3 x 1.2 um, Rd l = 6.04 um | 275 / 215 ohm | 2.46-2.56 mV | 1.40-1.62 mV | 0.31 mA | 2.98 mV | 0.68 mV | 17.76 ns |

The step falls with tau as R4-3 says, but neither try reaches the 0.7 mV aimed at, and each
costs the LN access at ss: the slower recharge holds VDDL lower through the 17 ns access
(attempt 1 misses the 18 ns row). The writes' launch, 2.4-2.5 mV at ff, is now as large as the
read's step, so bounce_ln at ff would stay above 2 mV with either rail. Neither was drawn.
Left: a slower recharge needs the LN access at ss well inside its 18 ns first (its budget is 14
ns), or less charge per access, so that Q/tau reaches 0.25 mA at a tau that the access can bear.
Where the LN access at ss goes (the same runs' waveforms, the four burst reads, bit 0; each
stage from the half-rail crossing of one signal to the next):

| rail | CLK to act | act to WLEN | WLEN to WL | WL to RBL trip | RBL to QL | QL to Q | VDDL at CLK |
|---|---|---|---|---|---|---|---|
| as built | 6.09-6.12 ns | 1.07-1.08 | 2.65-2.69 | 2.61-2.66 | 2.05-2.13 | 2.76-2.86 | 1.608-1.617 V |
| 1 | 6.13-6.18 ns | 1.10-1.13 | 2.74-2.86 | 2.70-2.84 | 2.11-2.20 | 2.91-2.95 | 1.584-1.602 V |

The two crossings (the clock and inputs in, about 6.1 ns with ctrl's receivers and matched
delay, and Q out, about 2.8 ns) take half of the 17.4 ns; attempt 1's 25-30 mV lower VDDL slows
every stage by 2-6 %.

## 41. The offset search did not decide at ss (sa_offset_cold)
Seen: at ss and ss_rc_low (1.62 V, -40 C) the offset search of benches/sa_offset.sp stopped
with "the decision did not resolve within the run" (note 21): once the bisection brings the
input within a fraction of a mV of the offset, the cold latch is still near balance at the
bench's 3 ns end. A latch's decision time grows as the log of one over its input, so any
fixed window fails for some input near the offset; in the macro every read swings the bitlines
fully (bitline_split), so this is the bench's window, not the amplifier.
Fix: a run whose outputs are less than half the rail apart at 3 ns is repeated over 12 ns, and
only then fails. Every other run, and so the locked row at tt, is unchanged. sa_offset_cold is
now a project row: the offset's sigma over 20 mismatch samples at ss, at most the locked 12 mV.
Run AJ (schematic): ss, 20 samples: sigma 8.07 mV (2 of 700 runs repeated over 12 ns); with no
mismatch, offset_mv 0.059 mV at ss and at ss_rc_low (benches/ranges), 2 runs repeated at each.

## 42. Where the fast speed's supply current goes (supply_current_margin)
Seen: supply_current is 347.5 uA at tt after note 39, against the 315 uA of 10 % margin. A copy
of the macro with a 0 V source in each block's VDDL (run AJ, burst_fast at tt, the same
figures as the macro to 0.1 uA) splits it by block, as charge from VDDL per access of the
checkerboard burst:

| block | write (pC) | read (pC) | mean over the burst (uA) |
|---|---|---|---|
| sense amplifiers (16) | 0.03 | 1.64 | 83.6 |
| boundary: receivers and Q senders | 0.90 | 0.59 | 74.3 |
| ctrl: WLEN, WEP, PCB, the matched delay | 0.74 | 0.55 | 64.3 |
| precharge (16 columns) | 0.70 | 0.53 | 61.2 |
| replica_col and sae_drv (RBL, SAE) | 0.12 | 0.48 | 29.4 |
| row_decoder | 0.22 | 0.20 | 20.5 |
| data latches (16) | 0.00 | 0.27 | 13.7 |
| array | 0.08 | -0.01 | 3.7 |

The sense amplifiers take the largest share: about 0.1 pC each a read, that is about 57 fF
swung over the rail: SO or SOB with the latch nfets' 6 um gates and the 10 fF wire to the data
latch, and DP and DN, which both fall before the latch decides. Halving the latch nfets would
save about a fifth of it (16 uA) and move the offset and SAE to Q; the 33 uA still missing
needs that and one more block, each checked against sa_offset and access_fast.
Tried, not kept (run AJ, tt): latch nfets of 3 um in place of 6 gave 335.6 uA (-12 uA), access
4.21 ns and bounce_fast 1.31 mV, but the offset's sigma over 50 samples rose from 8.54 to 10.81
mV against the row's 12 (the architecture designs for 8).

## 43. The LN benches idled an edge more than DR-8 asks (ci_cpu_minutes)
Seen: burst_ln and burst_ln_solid started in the fast speed and idled two 40 ns cycles, the
first access at 100 ns, so that the LN register took LN at the first edge and the island
settled from that switch; ln_switch idled two cycles too. DR-8 asks for 40 ns of idle.
Fix: benches/inc/preset_ln.inc (gen_stim.py `preset(ln=1)`) starts the LN register and its
receiver in LN, so every bench now starts in the speed of its first access, and
gen_stim.py's `idle_cycles` gives one idle cycle at 40 ns: the first access is at 60 ns in
burst_ln (520 ns in all, from 560), burst_ln_solid (240 from 280) and ln_switch (480 from 520;
tests/test_burst_post.py's wrong-read case moves to the read before a read). The model bench's
transistor burst takes burst_ln's preset too. Run AJ at tt, with the PCB_W change of note 39:
burst_ln 1.499 mV and 8.900 ns (1.52 and 8.905 in run AI), burst_ln_solid 1.799 mV (1.79),
model_agreement 20.8 % (22.9), ln_switch errors 0. The CPU times, 666 s, 333 s and 306 s
beside three other runs, are within the spread of runs beside others (about 10 %); the
idle cycles were cheap, and the saving is about 5 CPU-minutes by the simulated time.
Run AK, CI of f300020 with notes 38 to 43, passed in 66 minutes and 248.9 CPU-minutes (260 in
run AI). bounce_ln at ff read 3.40 mV (3.70 in run AI) and bounce_ln_solid at ff 4.22 mV
(4.01); which of notes 39 and 43 moved each was not measured.

## 44. Where the fast access at ss goes (access_fast, R4-7)
Seen: access_fast is 7.63 ns at ss against 6 (run AK). By stage, from run AJ's burst_fast at ss
(the four burst reads, bit 0, half-rail crossings as in note 40's table):

| read | CLK to act | act to WLEN | WLEN to WL | WL to RBL trip | RBL to QL | QL to Q | VDDL at CLK |
|---|---|---|---|---|---|---|---|
| 1 | 3.01 ns | 0.74 | 0.72 | 0.67 | 0.68 | 1.40 | 1.581 V |
| 4 | 3.06 ns | 0.78 | 0.76 | 0.72 | 0.94 | 1.37 | 1.552 V |

Against the architecture's budget at ss (register, crossing and ctrl 1.4 ns; decode and WL 0.9;
bitline to SAE 1.0; SA and latch 0.5; Q crossing and driver 1.0), the way in takes 1.6 ns too
much and the way out 0.4; the core is within its budget. VDDL at CLK falls by 29 mV over the
burst (the rail's drop under 289 uA at ss, against 1.62 V at rest), and the last read's RBL to
QL is 0.26 ns slower than the first's. A lower rail resistance in the fast speed alone would
give some of that back; the LN rail of note 40 is the same switch the other way round.

## 45. CI's step reads the read's recharge step low (bounce_ln, bounce_ln_solid)
Seen: bounce_ln_solid at ff read 4.01 mV in run AI and 4.22 in run AK. With note 39's ctrl and
the old start (two idle cycles, LN taken at the first edge) it reads 3.90 mV, so note 43's
start moved it by +8 % (burst_ln at ff: 3.37 with the old start, 3.40 in run AK). In both the
window's peak to peak runs from a write's launch (-1.72 mV, identical in both) to the last
read's recharge step some 5.5 ns after CLK: +2.17 mV with the old start and +2.50 with the new,
although that read's droop (56.7 and 56.8 mV) and package current peak (0.450 and 0.451 mA)
are the same. The comb of breakpoints covers only -0.1 to +1.6 ns about each CLK rise, so the
step is integrated at the 100 ps cap, and where those steps fall sets how much of its GHz ring
survives.
Check (run AJ, ff): the same two decks with the comb extended to -0.1 to +8 ns:

| start | comb to 1.6 ns (CI) | comb to 8 ns | last read's step, CI / 8 ns | CPU s, CI / 8 ns |
|---|---|---|---|---|
| two idle cycles, LN at the first edge | 3.896 mV | 4.541 mV | +2.17 / +2.82 mV | 359 / 820 |
| one idle cycle, LN preset (run AK's deck) | 4.223 mV | 4.560 mV | +2.50 / +2.83 mV | 333 / 708 |

With fine steps over the step the two starts agree within 0.4 %, and CI's figures read 7 to
14 % low at ff. Breakpoints every 10 ps over the same 8 ns (run AK's deck) read 4.543 mV, the
last read's step +2.84 mV (1,229 s), and every 5 ps 4.613 mV (2,363 s; its access and mean
current moved by 1 % too): 20 ps is within 1.5 % of the finest. The rows are unmet either way; the
benches' comb must cover the recharge step before a bounce row that the step sets can be
called met, at about twice the LN bursts' CPU time. Not changed yet: CI's figures for
bounce_ln and bounce_ln_solid stand with this note beside them.

## 46. A MOS capacitor on the rail rang only in the macro's run: device bypass
Seen: a MOS capacitor on Md's drain (90 nfets of 20 x 4 um) made VSS move by 1.5-2 mV and VDDL
sag 10 mV in an idle cycle of burst_ln where 20 ps breakpoints were set, and raised the mean
current from 117 to 138 uA, while the rail and the package alone with the same capacitor and
comb stayed quiet (design review R5-1).
Cause: `.options bypass=1`, which the whole-macro decks set (note 22). With bypass ngspice reuses a device's last evaluation while its terminal voltages move
less than the tolerances, so a large gate capacitance loses the charge of the small steps. The
rail as a schematic, the package, the same capacitor (one kit nfet of 20 x 4 um, m = 90) and a
steady 100 uA load at ff, 150 ns (run AL):

| bypass | comb of 20 ps breakpoints | VSS peak to peak | mean VDD current |
|---|---|---|---|
| 0 | none | 2e-12 V | 100.0 uA |
| 0 | over 22 ns of each 40 ns | 1.2 uV | 100.0 uA |
| 1 | none | 0.85 mV | 95.0 uA |
| 1 | over 22 ns of each 40 ns | 3.12 mV | 112.0 uA |

The circuit is quiet and the error is the simulator's. A MIM capacitor of 60 pF in the same
place left burst_ln's idle cycle at 0.002 mV at ff with bypass on (run AL, note 47). Fix: the second pole is a MIM capacitor
(note 47), which bypass does not touch (a linear element), so that every bench keeps bypass and
its CPU time. A MOS capacitor under Cd would cost no area but needs bypass off in every
whole-macro bench (about 20 % more CPU time, note 22).

## 47. The rail's second pole (R5-1): Cm on Md's drain
Seen: with Md and Rd a plain resistance from VDD to VDDL, every fast step of VDDL reached the
VDD pin at once as a current step of dV/R, and 1.5 nH times its slope lifted VSS: +2.1-2.5 mV
at ff in LN when a read's data latches and Q senders pull VDDL down about 25 mV in 0.2 ns, and
+1.2 mV at each write's start (design review R5-1).
Fix: a MIM capacitor Cm from Md's drain (VDDM) to VSS, so that the package current follows
VDDL through (Md || Rd) * Cm. Three rails were tried on burst_ln and burst_ln_solid at ff (run
AL, breakpoints every 20 ps from -0.1 to +8 ns about each CLK rise, which at ff covers every
access's events; note 49). The rail's part is VSS averaged over 1 ns, which removes the
island's 5-11 GHz ring and keeps the recharge; "launch" and "read" are the sharp lobes that
ride on it:

| rail | Md / Rd at ff | checkerboard: bounce, launch, read | rail's part, checkerboard / solid | solid: bounce |
|---|---|---|---|---|
| A: Cm 60 pF (33 units), schematic | 34 / 106 ohm | 2.42 mV, -1.34, +1.08 mV | 0.49-0.55 / 0.45-0.62 mV | 4.17 mV |
| B: Cm 30 pF (17 units), Md 8 fingers, Rd 8 um wide, schematic | 68 / 76 ohm | 2.49 mV, -1.32, +1.17 mV | 0.51-0.53 / 0.45-0.61 mV | 4.02 mV |
| C: Cm 33 pF (18 units), drawn and extracted | 34 / 106 ohm | | - / 0.53-0.70 mV | 4.23 mV |

Without Cm the same comb read burst_ln_solid at ff at 4.56 mV with the reads' step at +2.8 mV
(note 45), and the review's 20 ps comb to +22 ns read burst_ln at 3.63 mV. With any of the three
the fast step is gone: what is left of the rail is a hump of 0.45-0.70 mV that follows the
recharge current (0.31-0.43 mA peak through the package's 1.2 ohm gives 0.37-0.52 mV of it), and
the lobes of the writes' launch and of the reads' Q crossing set the figure (note 48). A and B
differ by less than 0.05 mV in the rail's part; B's smaller Md makes Md most of R at the slow
corners (Md 105 ohm at ss against 52), which would raise the DC drop at ss past its 50 mV.
Kept: C, the 18 units of 30 x 30 um in six columns to the left of Cd (layout/rsb_rail.py), which
doubles the rail's area (35,044 um2) against A's 2.7 times for 0.08 mV more at the solid
pattern's first write. rsb_rail passes DRC and LVS (run AL); tau at ff rose from 3.65 to 4.01
ns (signoff/rsb_rail.toml), and the estimator's rail gives droop 58.7 mV and tau 4.02 ns at ff
(model_rail). With C at CI's settings, burst_ln reads 0.59 mV at ss and 1.17 mV at sf (0.79 and
1.33 in run AK) with access_ln 17.41 and 14.68 ns (17.42 and 14.78). The rail's part is still
above its 0.5 mV budget on the solid pattern's first write (0.70 mV, droop 70 mV), where the
recharge current itself, not its step, makes it.

## 48. Where the crossings ring the island, pair by pair (crossing_ln at ff; R4-1, R4-8)
Seen: with Cm in the rail (note 47), crossing_ln reads 4.46 mV at ff (run AL, crossing_ln at ff, schematic
with the rail extracted), against 4.02 mV in run AK. Copies were run of the deck that save every
crossing wire, the senders' and receivers' inner nodes of pairs D0, D8, A0, WE, CK and Q0, and the
current in a 0 V source at the far end of every wire (into the island for the input pairs, out of
it for the Q pairs). The first measured edge is a write after a read, so every input pair moves as
the registers go to 1. The second is a write after a write, where A and D go back to 0 and WE stays.
The deck's read data source flips the 16 Q pairs 4.72 ns after each CLK. Times are after CLK's
half-rail crossing at the pin, which comes 0.08 ns after the source's edge. The island rings at
11.4 GHz (88 ps a period). Each wire's phase is read from its own edge. Its onset is when it has
moved 1 mV, and it stays at its onset until its step peaks. The step is its excursion against the
coming edge (the sender's gate-drain overlap, passed by the two RC sections), and the wire leaves
its rail when it comes back through its start level. After that the phase is the fraction of its
swing, and mid-swing is 40 to 60 %.

| pairs | onset | step, rising / falling wire | leaves its rail | mid-swing |
|---|---|---|---|---|
| CK | +0.13-0.14 ns | -22 / +43 mV at +0.20 ns | +0.25 ns | +0.95-1.16 ns |
| WE, A | +0.27-0.30 ns | -22 to -25 / +27 to +44 mV at +0.32-0.34 ns | +0.38-0.41 ns | +1.08-1.30 ns |
| D | +0.30-0.32 ns | -22 to -25 / +27 to +44 mV at +0.34-0.37 ns | +0.40-0.42 ns | +1.10-1.32 ns |
| Q | +4.75-4.81 ns | -26 to -29 / +32 to +55 mV at +4.82-4.85 ns | +4.86-4.91 ns | +5.25-5.37 ns |

The island's receivers switch at +1.12 ns (CK) and +1.26-1.37 ns (the rest), their latches at
+1.22-1.42 ns. On the Q side the controller's receivers switch at +5.35-5.46 ns, their latches at
+5.44-5.47 ns, and the Q pins at +5.50-5.54 ns.

VSS's lobes above 0.2 mV with every pair moving (run AL), and where each group is at that moment:

| event | lobe | CK | WE | A | D | Q | reading |
|---|---|---|---|---|---|---|---|
| launch, to 1 | +0.31 ns, +0.68 mV | edge 5 % | onset | onset | onset | still | D, A onset |
| | +0.34 ns, -0.70 mV | edge 7 % | step | step | onset | still | D onset, A step |
| | +0.42 ns, -1.24 mV | edge 13 % | 2-3 % | 2-3 % | leaving its rail | still | D leaves the rail |
| | +0.46 ns, +0.75 mV | edge 15 % | 5-6 % | 5-6 % | 4-5 % | still | ring |
| launch, to 0 | +0.35 ns, +1.62 mV | edge 8 % | still | step | step | still | D, A step |
| | +0.39 ns, -2.54 mV | edge 11 % | still | 2-3 % | leaving its rail | still | D leaves the rail |
| | +0.44 ns, +1.89 mV | edge 14 % | still | 4-7 % | 3-5 % | still | ring |
| input mid-swing | +1.23 ns, +0.22 mV | 53-63 % | mid-swing | mid-swing | mid-swing | still | small |
| island receivers, to 1 | +1.51 ns, -1.30 mV | 63-74 % | 58-68 % | 58-68 % | 57-68 % | still | D receivers and latches |
| | +1.55 ns, +1.60 mV | 65-76 % | 60-70 % | 60-70 % | 59-70 % | still | D receivers and latches |
| island receivers, to 0 | +1.49 ns, -1.15 mV | 63-74 % | still | 58-69 % | 57-68 % | still | D receivers and latches |
| | +1.53 ns, +1.52 mV | 64-75 % | still | 60-71 % | 59-70 % | still | D receivers and latches |
| Q launch, cycle 1 | +4.82 ns, -0.69 mV | settled | settled | settled | settled | step at its peak | Q step |
| | +4.87 ns, +1.88 mV | settled | settled | settled | settled | leaving its rail | Q leaves the rail |
| | +4.96 ns, +0.89 mV | settled | settled | settled | settled | 10-15 % | ring |
| Q launch, cycle 2 | +4.83 ns, +1.21 mV | settled | still | settled | settled | onset | Q onset |
| | +4.92 ns, +1.43 mV | settled | still | settled | settled | 3 %, just off its rail | Q leaves the rail |
| Q mid-swing, cycle 1 | +5.47 ns, +1.01 mV | settled | settled | settled | settled | 58-67 % | Q receivers and latch |
| | +5.54 ns, +0.88 mV | settled | settled | settled | settled | 63-71 % | Q receivers and latch |
| Q mid-swing, cycle 2 | +5.49 ns, +1.06 mV | settled | still | settled | settled | 58-66 % | Q receivers and latch |
| | +5.57 ns, +1.04 mV | settled | still | settled | settled | 63-70 % | Q receivers and latch |
| clock fall | +8.31 ns, +0.22 mV | 3-5 % into its fall | settled | settled | settled | settled | CK's fall (0.08 mV alone) on the recharge level |

Only the largest lobes of each event are listed. The rest of each ring decays over 0.3-0.5 ns.
From +2 to +8 ns VSS sits 0.15-0.4 mV up while the package carries 0.19-0.24 mA, which recharges
Cd after the island's drivers (mostly the D drivers, slow in LN) have charged their lines. The Q
events ride on that level in run AL.

With one group held still (the same deck, its source inputs tied low, the read data source held, or
EN held low for "Q alone", which also stills CK and WE):

| pairs moving | p-p | max | min | launch to 1 | receivers to 1 | launch to 0 | Q launch | Q mid-swing |
|---|---|---|---|---|---|---|---|---|
| all | 4.46 mV | +1.91 (+0.44, to 0) | -2.55 (+0.39, to 0) | -1.24 / +0.75 | -1.31 / +1.60 | -2.55 / +1.91 | -0.74 / +1.89 | -0.49 / +1.06 |
| no D | 2.66 mV | +1.76 (+4.87) | -0.90 (+4.92) | -0.30 / +0.21 | -0.31 / +0.46 | -0.59 / +0.46 | -0.90 / +1.76 | -0.69 / +1.06 |
| no A | 4.22 mV | +1.87 (+4.87) | -2.35 (+0.40, to 0) | -1.11 / +0.69 | -1.18 / +1.41 | -2.35 / +1.76 | -0.77 / +1.87 | -0.54 / +1.06 |
| no Q | 4.46 mV | +1.90 (+0.44, to 0) | -2.56 (+0.39, to 0) | -1.24 / +0.73 | -1.32 / +1.58 | -2.56 / +1.90 | none | none |
| CK and WE | 0.19 mV | +0.11 (+1.54) | -0.08 (+0.19) | -0.08 / +0.05 | -0.06 / +0.11 | -0.08 / +0.05 | none | none |
| Q alone | 2.67 mV | +1.72 (+4.87) | -0.95 (+4.92) | none | none | none | -0.95 / +1.72 | -0.74 / +1.04 |
| D, CK and WE | 4.11 mV | +1.75 (+0.44, to 0) | -2.36 (+0.40, to 0) | -1.11 / +0.67 | -1.18 / +1.39 | -2.36 / +1.75 | none | none |
| A, CK and WE | 1.05 mV | +0.46 (+1.54) | -0.60 (+0.37, to 0) | -0.32 / +0.20 | -0.32 / +0.46 | -0.60 / +0.45 | none | none |

The event columns give VSS's minimum and maximum in mV inside each event's window, and in the Q
columns each extreme is the larger of the two cycles'. "None" means within the recharge level
(0.2 mV or less). The extremes add up nearly pair by pair: a moving D or A pair gives about
0.15 mV of the launch's
minimum to 0 and 0.07 mV of its minimum to 1. Run with the window's sine and cosine at 60 GHz in
place of 30 GHz, the whole deck read 4.61 mV (+3 %), and every listed extreme moved by 0.1 mV or
less.

Cause: the three events of a write and a read are set by the pair group that moves at that moment,
in the phase where its net current into the island changes fastest.
- The launch is the D pairs' (16 of the 21 input pairs carry 2.36 of the 2.55 mV) at their onset.
  VSS's largest lobe comes within 20 ps of the D wires leaving their rails after the step
  (+0.39 ns against +0.40 to 0, +0.42 against +0.41-0.42 to 1). From +0.31 to +0.41 ns (to 0) the
  D group's net current goes from -11 to +19 to -23 uA, the doublet of the two wires' unequal
  steps (14-23 ps apart) followed by the edge's own net, in about one period of the ring. At the
  wires' mid-swing VSS stays within 0.22 mV. The net is of one sign in both directions (-17 and
  -23 uA at the peak, -3.9 and -4.3 fC in the first nanosecond), as R4-1 found. At +0.6 ns both
  wires load the island with about 1.4 fF each while the falling wire moves 27 to 29 % faster
  (1.46 against 1.13 V/ns), so through the launch the net follows the sender's pull-down against
  its pull-up, which the edge's RC includes, more than the receiver's gate charge.
- The read's first bump (5.14 ns in the macro, where the data latches flip about 0.3 ns later than
  this deck's source) is the Q pairs' at their onset. Q alone gives +1.72 / -0.95 mV, and VSS
  peaks at +4.87 ns as the Q wires leave their rails, while the Q group's net current swings
  from -11 uA (+4.82 ns, the step) to +24 uA (+4.89 ns). The Q wires reach
  mid-swing 0.4-0.5 ns later. Here too the falling wire is the faster (3.1 against 2.4 V/ns), but
  the island drives these wires, so the net charge flows into the island and the first lobe is
  positive.
- The read's second bump (5.8 ns in the macro) is the Q pairs' at the controller's receivers,
  0.1-0.2 ns after the wires' mid-swing. The two receivers of a pair switch 70 ps apart (+5.35
  and +5.42 ns), and the Q group's net current swings from -10 uA to +16 uA (+5.42 to +5.54 ns)
  as each receiver's gate charge changes in turn.
The same holds on the island's side of the input pairs: a fourth event at +1.49-1.55 ns, -1.31 /
+1.60 mV, as large as the launch to 1, comes when the D pairs' receivers and latches switch,
0.2-0.4 ns after the wires' mid-swing. The two receivers of a pair switch 90 ps apart (+1.28 and
+1.37 ns for D0 going to 1, with the wires at 0.95 and 0.75 V), and the D wires' currents step as
each receiver and then the latch moves. Without the D pairs it falls to -0.31 / +0.46 mV. In the macro it is the writes' lobe at +1.62-1.64 ns at ff
(+1.25 to +1.35 mV on the solid pattern, note 49).

## 49. The LN bursts' fine steps cover every access's events (R5-2)
Seen: the LN bursts set breakpoints every 20 ps from -0.1 to +1.6 ns about each CLK rise (note
24), which covers the input launch only. With the rail's pole (note 47) the reads' Q crossing
sets half the figure, and CI's 100 ps cap damps its ring: at ff it reads +0.87 mV of that
lobe against +2.01 mV with a 5 ps step over the whole run.
Check (run AL, burst_ln_solid at ff with rail C of note 47, drawn and extracted; the same deck
under each setting):

| integration | bounce_mv | writes' launch | reads' Q lobe | access | difference |
|---|---|---|---|---|---|
| 5 ps step cap over the whole run (reference) | 4.299 mV | -2.28 mV | +2.01 mV | 5.723 ns | |
| 20 ps comb to +22 ns after each burst CLK rise | 4.255 mV | -2.22 | +2.03 | 5.738 | -1.0 % |
| 20 ps comb to +8 ns after every CLK rise | 4.227 mV | -2.21 | +2.02 | 5.739 | -1.7 % |
| 20 ps to +1.6 ns, then 40 ps to +18.5 (reads) and +4 ns (writes) | 3.982 mV | -2.19 | +1.79 | 5.732 | -7.4 % |
| CI's comb, 20 ps to +1.6 ns | 3.868 mV | -2.18 | +0.87 | 5.652 | -10.0 % |
| a 6 GHz sine on 1 pF from +1.6 to +22 ns (crossing.inc's method) | 3.851 mV | -2.18 | +1.61 | 5.730 | -10.4 % |
| no comb, 25 ps step cap | 2.697 mV | -1.54 | +1.16 | 5.759 | -37 % |

Only breakpoints every 20 ps over the events hold the figure within 3 %. At ss the same deck
with the 20 ps comb of the fix read 1.994 mV (the island's receivers at 5.3 ns on the writes,
-0.84 mV, and the Q crossing at 17.6 ns on the reads, +1.08 mV); its reference with a 5 ps step
was stopped by the machine's memory after 45 minutes beside four other runs, so the check at ss
is still to be made. The events move with
the corner: at ss the island's receivers ring the island about 5.4 ns after a write's CLK and
the Q crossing about 17.4 ns after a read's (burst_ln at ss, run AL), against 1.6 and 5.1-5.8
ns at ff.
Fix: gen_stim.py's comb "access" sets breakpoints every 20 ps about each CLK rise of the
measured window: -0.1 to +7.0 ns on a write; -0.1 to +1.6 ns and +4.7 to +18.5 ns on a read
(from SAE at ff to past the Q crossing at ss; every read lobe above 0.3 mV in run AL's burst_ln
at ff, sf and ss falls inside these windows, and tt and fs lie between ff and sf); the launch alone on the idle cycle in which A and D move. Edges outside the measured
window get none. burst_ln_solid and the model bench's own transistor burst use it.
Each 20 ps breakpoint restarts gear with a step of about 2 ps, so the comb costs 10-20 CPU
seconds a nanosecond of the whole macro. burst_ln with it (92 ns of comb a corner against 22)
ran 28 CPU-minutes a corner and still had not finished in CI beside three others (run AM, stopped),
which would put CI past its 120 minutes. So burst_ln takes comb "access_tt_ff" (44 ns a corner):
-0.1 to +3.5 ns on a write, -0.1 to +1.6 and +4.7 to +10 ns on a read, which covers every event
at ff, where the row is furthest from its limit, and at tt; at ss, sf and fs its Q crossing is
still integrated at the 100 ps cap and reads low. With the whole comb burst_ln read 2.52 mV at
ff (run AL).
The model bench needed it too: with rail C and the launch comb its transistor burst read 0.996
mV at sf against the estimate's 1.372 (model_agreement 37.8 %, past its 30 %), since its reads'
Q crossing at 12.6-14.8 ns was integrated at the 100 ps cap. With the comb of the fix
(run AL): tt 8.9 %, ss 21.4 %, ff 4.7 %, fs 5.7 %, sf 23.7 % (transistors 1.797 mV at sf).

## 50. startup lost the read after the write at ss with 60 pF on VDDM: the bench's 1 ns cap (R5-5)
Seen: with a 60 pF Cm, startup at ss (fast speed, 10 ns period, a write of word 3 and then its
read) gave one wordline pulse for two enabled edges and Q all 0; without Cm it passed, and VDDL
and RBL differed by at most 1 mV until the read's CLK (design review R5-5).
Cause: the bench's step cap of 1 ns. At the read's edge the clock pair reached ctrl normally
(the receiver's output at 0.8 V 1.63 ns after CLK, ck at 2.07, ckd at 2.81), and then one step of
about 340 ps took ckd from 0.76 to 1.55 V. ctrl's used latch (used = ckd and (acto or used)) is
bistable while ckd is high and act low, and the Newton solve at the end of that step settled it at
used = 1.37 V with s = 0 and act = 0, so the one-shot never set. In a run with a 50 ps cap the set
path takes about 280 ps from ckd to act, s rises before used moves, and used stays within 0.1 V of
0 until act is high. With Cm the island is quieter (VSS 0.04 against 0.16 mV peak to peak about
the edge), so gear's error control let the steps grow toward the cap. Runs at ss with the rail as
a schematic (run AL):

| Cm | bench | steps across ckd's edge | result |
|---|---|---|---|
| none | 1 ns cap | 213, 231 ps | passes |
| 33 pF | 1 ns cap | 265, 251 ps | passes |
| 33 pF, VDD 1.64 V | 1 ns cap | 303 ps (ckd 0.79 to 1.55 V) | passes, with act already at 1.38 V |
| 60 pF | 1 ns cap | 220, then 340 ps | fails |
| 60 pF, VDD 1.70 V | 1 ns cap | 208-232 ps | passes |
| 60 pF | 100 ps cap, or 50 ps | | passes |
| 60 pF | 25 ps breakpoints from 1044 to 1066 ns | | passes |

Every other whole-macro bench caps its step at 50-100 ps; startup alone used 1 ns, and it passed
or failed by where its steps fell. The circuit is not changed. Fix: gen_stim.py's comb "enabled"
sets breakpoints every 20 ps from -0.1 to +4.5 ns about each enabled CLK rise of startup (the
write and the read; ctrl sets act 3.1 ns after CLK at ss), and the 1 ns cap holds over the ramp. The review's case, a write and a read
of the same word right after it in the fast speed, is also the bench write_read (10 ns period,
50 ps cap), a project row at ss and sf: errors 0 at both with rail C (run AL).

## 51. The fine steps checked at ss, and three cheaper integrations that did not hold (R5-2, ci_cpu_minutes)
Seen: CI of a0e72f9 did not end within 120 minutes: it had used 465 CPU-minutes after 117
minutes, with the March, the shorter benches and burst_ln_solid still to come. The LN bursts'
breakpoints over every access (note 49) cost 10 to 20 CPU-seconds for each nanosecond they
cover, and the model bench's own burst took 19 minutes a corner with them (run AN). burst_fast
at tt took 5.8 to 6.5 CPU-minutes this round with three other runs beside it or one
(3.8 in run AK), and 5.8 with the rail of c57efb1, so Cm is not the cause.
Check (run AO, burst_ln_solid with rail C drawn and extracted; the 5 ps reference at ss is new,
the one at ff is note 49's):

| integration | ff | CPU-min | ss | CPU-min |
|---|---|---|---|---|
| 5 ps step cap over the whole run (reference) | 4.299 mV | 57 | 1.999 mV | about 75 |
| 20 ps comb over every access (note 49's fix) | 4.234 mV, -1.5 % | 19.5 | 1.994 mV, -0.3 % (run AL) | |
| gear's truncation tolerance trtol = 1, no comb, 100 ps cap | 4.173 mV, -2.9 % | 8.4 | 1.702 mV, -15 % | 8.3 |
| trtol = 0.3, no comb | 4.414 mV, +2.7 % | 12.4 | 1.898 mV, -5.1 % | 11.6 |
| trtol = 0.3, no comb, 500 ps cap | 4.411 mV, +2.6 % | 11.2 | | |
| trapezoidal, 20 ps cap | 3.638 mV, -15 % | 19.3 | | |
| comb gated by the circuit (XSPICE d_osc and a bridge at 25 GHz while a pair moved or SAE switched, held 1.5 ns) | stopped after 25 min | | stopped after 25 min | |

The comb of note 49 holds within 3 % at both corners: R5-2's check is made. Gear's error control
alone reads the p-p within 3 % at ff only by two errors that cancel (at trtol = 1 the writes'
launch +5 %, the reads' Q lobe -22 %), and at ss it reads the Q crossing at 17.4 ns 11-16 % low.
The gate followed each corner's events, but the D and Q pairs move for several nanoseconds in
LN, so it set breakpoints over more time than the fixed windows do. A whole-macro step costs
about 23 ms a Newton iteration here (5,449 transistors, each with its own copy of the kit's
model), and about 50 s of every run is the netlist's set-up and operating point.
Fix: the fine steps stay as note 49 set them, and are shortened only where a bench runs at fewer
corners: burst_ln_solid (tt and ff) and the model bench's burst at tt and ff take the windows of
tt and ff (comb "access_tt_ff", which covers every event there); at ss, sf and fs the model bench
keeps the whole comb. scripts/jobs.sh allows one simulation per 4.5 GB (five here): every
whole-macro run measured this round held 4.19 to 4.22 GB (burst_fast, burst_ln_solid, the March,
the model bench at tt).
In run AP (CI of d68a127) burst_ln_solid read 4.214 mV at ff with the windows of tt and ff
(4.234 with the whole comb, run AO) in 13.1 CPU-minutes, and the model bench took 14.5 and 16.3
CPU-minutes at tt and ff (23.0 at tt in run AO and 24.4 at ff in run AN with the whole comb),
with model_agreement 8.1 and 4.7 % (8.9 and 4.7 with the whole comb). CI passed in 103.5 minutes of wall time and 485.3 CPU-minutes.
The March at ff took 36 CPU-minutes (run AO): 7,109 steps at about 12 Newton iterations each
(84,057), 786 rejected; without bypass the iterations were the same over its first 150 ns and the
run 29 % slower. The cause of the iterations is not found.

## 52. VSS followed the controller's domain once VDDD and VSSD had packages of their own
Seen: with VDDD and VSSD each through 1.2 ohm and 1.5 nH like VDD and VSS, and the cells that
drive the pins and load Q on the chip-side VDDD and VSSD, burst_fast read 12.75 mV and burst_ln
16.2 mV at tt (run AQ, against 1.01 and 0.82 mV with the domain on the board's supply in run
AP). VDDD and VSSD swung 63 and 60 mV peak to peak in opposite phase (their common part 6.8 mV).
Cause: two parts. The bench's sources fed the pin drivers from the board's ground, so every
launch whose pins did not move half each way (after the last read, EN, A and eight D bits fall
together) pushed the buffers' input-gate charge from the board into the domain, and the island
moved with it as a whole: +7.8 and -5.0 mV 0.3 to 0.5 ns after that edge, VDD with VSS. An
on-chip controller's registers sit on VDDD and VSSD and do not do that. The second part is the
domain's own swing between its rails, from the pin drivers' and the interface's edges on the two
packages. The island couples to VDDD through the deep n-well's junction to the substrate and to
VSSD through the crossing wires' gates and stubs, and the two do not cancel.
Runs (AQ, schematic with the drawn blocks extracted, bench settings). The ideal capacitors were
added at the top of scratch copies of the benches; the rest are the generated netlists:

| case | burst_fast, tt | burst_ln, tt |
|---|---|---|
| sources on the board's ground, no decoupling | 12.75 mV | 16.22 mV |
| sources on the chip-side VSSD through 300 ohm, no decoupling | 4.38 mV | |
| the same and an ideal 150 fF from VSS to VSSD | 1.73 mV | |
| the same sources, an ideal 30 pF from VDDD to VSSD | 1.02 mV | |
| an ideal 100 pF | 1.00 mV | 1.21 mV |
| 30.6 pF of cap_mim_m3_1, metal3 (189 fF to the substrate) on VSSD | 1.02 mV (2.41 at ff) | 2.46 mV (4.29 at ff) |
| the same with metal3 on VDDD | | 3.12 mV |
| 100.8 pF of cap_mim_m3_1, 623 fF on VSSD | | 1.44 mV |
| 100.8 pF, cap_mim_m3_2 stacked on cap_mim_m3_1, 312 fF on VSSD (kept) | | 1.18 mV |
| the same, 156 fF on each of VSSD and VDDD | | 1.47 mV |
| the same, 312 fF on VDDD | | 1.30 mV |
| 201.6 pF stacked, 623 fF on VSSD | | 1.08 mV |

In the fast burst the domain's swing fell from 60 mV to 20 mV with 30 pF and to 9 mV with 100 pF.
Capacitance on VSSD's side helps a little (the well's VDDD side is the larger), but the size of
the decoupling sets the figure; past 100 pF the LN figure is held by the launch and the Q
crossing of note 48 (-0.54 mV at +0.7 ns, +0.64 mV at +9 ns in the kept case).
Fix: the sources stand on the chip-side VSSD through 300 ohm (benches/gen_stim.py), and the
interface holds Cdec, 28 cap_mim_m3_2 units of 30 x 30 um stacked on 28 of cap_mim_m3_1
(100.8 pF in 25,200 um2), metal3 and metal5 on VSSD and metal4 on VDDD, with metal3's estimated
312 fF to the substrate in the netlist (spice/interface.spice). Design note 9 met the same swing
with a bare package on the domain and moved the domain to the board's supply instead.
In run AR (CI) bounce_ln reads 2.34 mV at ff (2.53 in run AP) and 1.04 to 1.26 mV at the other
corners, bounce_fast 0.65 to 2.38 mV, bounce_ln_solid 2.27 mV at ff (4.21) and 1.47 at tt, and
crossing_fast and crossing_ln 3.90 and 2.79 mV at ff (5.85 and 4.46). The crossing benches keep
the domain on the board's supply, so their only change is the decoupling and metal3's 312 fF
from VSS to VSSD, which there is the board's ground; the cause of their fall was not read.
The estimator's network followed the packaged domain afterwards (note 54).

## 53. The macro's supply current counts VDDD (supply_current)
Seen: burst_fast's i_supply_ua, the current into VDD and the macro's own VDDD pin (read by a 0 V
source at that pin, so that the pin drivers and Q loads are not counted), is 493.9 uA at tt
against 350 uA: 345.3 uA into VDD and 148.6 uA into VDDD (run AR; the decoupling of note 52
moved neither in run AQ). Cause: the interface runs every access from VDDD. An estimate of its
charge per 10 ns cycle in the checkerboard burst, from the netlist's capacitances and not
simulated block by block, is 0.8 pC: the D path on writes (the 16 pairs' RC sections, their
registers and senders, the delay cells on the D pins and the write clock) about 0.5 pC, the
gated and ungated clocks and the clock pair about 0.15 pC, the address pairs and the Q
receivers and drivers the rest. With VDD's 345 uA the interface would have to fall below 5 uA,
so the row needs both domains' charge cut. The measured split and the attempts are in note 55.


## 54. The estimator missed the transistors by 67 % at ss once the domain had packages (model_agreement)
Seen: with VDDD and VSSD packaged and decoupled (note 52) the transistors' short LN burst at ss
fell from about 1.48 to 1.08 mV, and the model's stayed at 1.80 mV: 67.3 % against 30 % (run
AR). Cause: the estimator's network (model/estimator.py) still held the deep n-well's junction and
the crossing current on an ideal digital supply, the island's stiffest tie to the board. Given
the domain's packages, the first deck rang: the PWL corners of the slot currents fell a rounding
error off the 5 ps grid, ngspice took 20 fs steps there, and across the packages' inductors those
steps left single points of up to 100 V on VSS. Fix: the deck puts VDDD and VSSD behind the
package and reads the interface's Xdpw, Xdps, XCdec, XCdec2 and Cbp_dec from its schematic, the
crossing current comes from VDDD, and `minbreak=1p` keeps the steps off the rounding error (gear
set in the deck too, since alone the estimator runs without signoff's header and the
trapezoidal rule stalled on the packages). On run AR's records and tables (run AS):

| corner | transistors | model before | model now | agreement before | now |
|---|---|---|---|---|---|
| tt | 1.201 mV | 0.967 | 0.962 | 19.4 % | 19.9 % |
| ss | 1.075 | 1.799 | 1.080 | 67.3 | 0.5 |
| ff | 2.279 | 2.260 | 1.969 | 0.8 | 13.6 |
| sf | 1.442 | 1.372 | 1.132 | 4.9 | 21.5 |
| fs | 0.913 | 0.773 | 0.771 | 15.4 | 15.5 |

Run AT (CI of 88cb896) gave the same five figures to the printed digits. Against run AR the long
burst's tone moved by at most 0.01 dB, and the rail rows of the same network by at most 0.11 mV
(droop at fs) and 0.001 ns.

## 55. Where the 494 uA go, and two attempts at the input wires' charge (supply_current)
Seen: supply_current is 493.9 uA at tt against 350 uA (note 53). A copy of run AR's burst_fast
deck at tt with a 0 V source in each block's VDDL and in each group's VDDD inside the interface
(run AS) splits the mean current over the burst. The interface's groups sum to 148.0 uA against
its pin's 148.7, the island's blocks to 351.0 uA against VDD's 345.4 (Cd ends the window a
little lower than it began):

| VDD, the island | uA | VDDD, the interface | uA |
|---|---|---|---|
| sense amplifiers (16) | 83.6 | D senders (lndrv, tgdly, the wires' RC) | 40.5 |
| boundary: receivers and Q senders | 74.3 | D registers (16 dfxbp_1, write clock) | 31.3 |
| ctrl | 64.3 | D delay cells (16 dlygate4sd3_1) | 13.9 |
| precharge (16 columns) | 61.4 | Q receivers and latches | 12.2 |
| sae_drv | 21.1 | clock senders (CK pair) | 10.1 |
| row_decoder | 20.5 | WE and A registers | 9.4 |
| data latches | 13.7 | WE, A and LN senders | 8.9 |
| replica_col | 8.3 | gated clock (gates, buffer, inverter) | 8.3 |
| array | 3.8 | Q pin drivers with their 20 fF loads | 6.4 |
| | | write clock, other delay cells, LN register | 7.1 |
| VDD pin | 345.4 | VDDD pin | 148.7 |

Cause: the island's share follows from full-swing reads (note 2: each read moves the bitlines
and the sense amplifiers' nodes over the rail, and the precharge restores them) and from the
sense amplifiers' latch, which the offset rows size (note 42); the interface's largest share is
the D path, whose wires carry 20.4 fF of MIM each for their edges (note 31).
Attempt 1 (run AS): the input wires' two RC sections as qsend's, 0.35 x 24 um and 1.13 x 1.13
um MIM (a quarter of the charge at the same RC). burst_fast at tt read 460.7 uA (VDDD 115.7),
bounce_fast 1.02 mV and access_fast 4.20 ns, crossing_fast at ff 3.53 mV (3.90), crossing_ln
2.83 mV (2.79); but in LN the senders' weak finger sets the edge (note 31), and into a quarter
of the capacitance it ran twice as fast (1.71 to 0.94 ns at ff, one pair): bounce_ln rose
from 1.18 to 1.45 mV at tt and from 2.34 to 2.46 mV at ff, the writes' lobes growing. A weaker
weak finger for the senders (its long devices 1.7 and 5.8 um, the edge back at 1.77 ns) raised
one pair's LN bounce from 0.25 to 0.41 mV at ff (crossing_pair), so it was not taken further.
Attempt 2 (run AS): half the MIM, 0.35 x 12 um and 1.6 x 1.6 um: 471.6 uA, bounce_ln 1.57 mV at
tt, crossing_fast 4.33 and crossing_ln 3.14 mV at ff. Neither is kept: the wires' charge is
what holds the LN launch's edge, and the row misses by 144 uA while the headline row would lose
a third of its margin. Earlier attempts at the same current: note 39 (kept, -35 uA) and note 42
(the latch nfets halved, -12 uA, not kept for the offset). What is left would take the reads'
bitline swing (note 2) and the sense amplifier's latch, beside the whole D path.

## 56. The D wires' LN edge was the senders' weak finger, not their RC (supply_current, bounce_ln)
Seen: note 55's quarter MIM on the input wires saved 33 uA, but the LN edge then ran twice as
fast and bounce_ln rose. On crossing_pair at ff (run AV, one D pair from an ideal digital
supply) the D wire took 0.47 / 0.53 ns (rise / fall, 0.2 to 1.6 V) in the fast speed and 1.71 /
1.70 ns in LN, and the pair's island read 0.41 mV fast and 0.25 mV in LN.
Cause: each of the two sections, 0.35 x 6 um into 2.26 x 2.26 um, is well under 0.1 ns, far below the
weak finger's own time into the wire's 20 fF. In LN the edge is that finger's ramp, whose abrupt
start the short RC passes to the island, and a smaller MIM only makes the ramp steeper.
Fix: the D wires get a quarter of the MIM behind twelve times the resistance (0.35 x 72 um, about
70 kOhm at tt, into 1.13 x 1.13 um, twice), so the RC sets the edge in both speeds and starts it
smoothly (scripts/gen_netlists.py; crossing_pair.sp and the model's pair.sp follow). With the
longer resistors' own capacitance to VSSD (about 2.7 fF each in the kit's model) a wire holds
about half the charge it held before. D carries writes only, so its slower fast-speed edge is
off the access path. CK, WE, A and LN keep their sections, since they set the access time.
crossing_pair at ff (run AV, and run AS for note 55's row):

| D wire sections | fast edge, rise / fall | LN edge | pair, fast | pair, LN |
|---|---|---|---|---|
| 0.35 x 6 um, 2.26 x 2.26 um (before) | 0.47 / 0.53 ns | 1.71 / 1.70 ns | 0.41 mV | 0.25 mV |
| 0.35 x 24 um, 1.13 x 1.13 um (note 55) | 0.43 / 0.55 ns | 0.94 / 1.04 ns | 0.40 mV | 0.29 mV |
| 0.35 x 48 um, 1.13 x 1.13 um | 0.86 / 1.12 ns | 1.33 / 1.55 ns | 0.24 mV | 0.14 mV |
| 0.35 x 72 um, 1.13 x 1.13 um (kept) | 1.36 / 1.78 ns | 1.82 / 2.20 ns | 0.10 mV | 0.09 mV |
| 0.35 x 96 um, 1.13 x 1.13 um | 1.93 / 2.53 ns | 2.39 / 2.95 ns | 0.11 mV | 0.06 mV |

The whole macro at one corner each (run AV, schematic with the drawn blocks extracted, against
run AT):

| figure | run AT | run AV |
|---|---|---|
| supply_current, tt (VDD, VDDD) | 493.9 uA (345.3, 148.6) | 476.2 uA (345.2, 131.0) |
| bounce_ln, ff / tt / ss / fs / sf | 2.34 / 1.18 / 1.04 / 1.06 / 1.26 mV | 1.78 / 1.04 / 0.85 / 0.99 / 0.91 mV |
| bounce_ln_solid, ff | 2.27 mV | 2.15 mV |
| crossing_fast, ff | 3.90 mV | 2.19 mV |
| crossing_ln, ff | 2.79 mV | 1.97 mV |
| bounce_fast, ff / tt / ss | 2.38 / 0.99 / 0.65 mV | 1.55 / 0.77 / 0.48 mV |
| access_fast, tt / ss | 4.28 / 7.63 ns | 4.27 / 7.62 ns |
| access_ln, ss | 17.52 ns | 17.52 ns |
| model_agreement, tt, before note 57 | 19.9 % | 1.4 % |

The cost is the fast write's margin. At ss (run AV, a copy of burst_fast's deck that saves D0's
island wires, WEP and the wordlines) D0's wires cross mid-rail at the write driver +3.25 ns
(falling) and +3.9 to 4.0 ns (rising) after CLK, against +2.3 to 2.6 ns before, while WEP rises
at +4.0 ns and the wordline at +4.8 ns: D now leads the wordline by 0.8 ns, where it led by
2.2 ns. burst_fast and burst_ln at ss, write_read and the March at ss ran without an error. At ff the
writes' launch in burst_ln fell from -1.17 to -0.56 mV, and each read's Q crossing, +1.07 to
+1.22 mV at +5.2 to 5.8 ns, now sets the row. On the solid pattern the second write's launch,
-0.89 mV at +0.52 ns (-0.92 before), did not move; it was not split by pair in this round.
What is left of supply_current: VDDD fell by 17.6 uA and VDD did not move, so the split of note 55
holds for the island and was not run again. With the interface at 131 uA the island would have
to fall from 345 to 219 uA, by 37 %. Its reads (the sense amplifiers 83.6 uA, the precharge's
read part about 26, sae_drv 21.1, the data latches 13.7, replica_col 8.3) follow from the whole
swing of note 2 and from the latch that the offset rows size (halving its nfets saved 12 uA,
note 42). Its writes' bitline swing is the precharge's other 35 uA, and the lines that ctrl and
the row decoder drive take 84.8 uA. Every one of these would have to fall by more than a third
at once, and the five resizings recorded (notes 39, 42, 55 and 56) came to 12 to 35 uA each. The row needs a read that stops at
a small split with a sense amplifier whose offset does not rest on its latch, or fewer crossings,
and either is a change to the architecture. It stays pending at 476.2 uA.

## 57. With the D wires' RC-set edges the estimate read 31 % high at ff (model_agreement)
Seen: run AW (CI of the D wires' change, note 56) failed on model_agreement at ff: the estimate
read 1.876 mV against the transistors' 1.432 (31.0 %, the row's limit 30 %). The other corners
were within it: tt 1.4, ss 23.2, fs 24.6 and sf 19.4 %, the estimate under the transistors at
ss, fs and sf. In run AT the same estimate at ff had read 1.969 mV against 2.279.
Cause: the estimate's read lobe at ff, +1.63 mV about 0.4 ns after SAE, is about 1.5 times the
transistors' +1.09 to 1.16 mV, in run AT as well. Its bitline, sae and q events come from the
block decks' ideal island, with none of the island's own capacitance and damping (note 25,
review R4-6). Until note 56 the transistors' writes, about -1.0 / +0.9 mV at the D receivers, set
both figures' peak to peak, and the read lobe stayed hidden. The estimator on run AW's records
without the bitline events read 1.06 mV, without the q events 1.40 and without sae 1.68.
Fix: model/island.py measures the island's own admittance between VDDL and VSS, with an AC run
of the idle macro at the run's corner in which rsb_rail is a DC feed, and fits it as a series R
and C at 1 GHz after the conductance at 10 MHz is taken out (about 20 mS in these runs, which a
resistor beside the rail would wrongly add at every frequency). The model bench gives it to the estimator, whose deck
puts it from VDDL to VSS. model_rail keeps the rail alone. The run costs about 1.5 minutes a
corner. The estimator on run AW's records and blocks, with each corner's fit:

| corner | island R, C | estimate | transistors | model_agreement (run AW) |
|---|---|---|---|---|
| tt | 12.9 ohm, 3.83 pF | 0.888 mV | 0.916 mV | 3.0 % (1.4) |
| ss | 16.6 ohm, 3.28 pF | 0.682 mV | 0.888 mV | 23.2 % (23.2) |
| ff | 15.1 ohm, 2.67 pF | 1.799 mV | 1.432 mV | 25.7 % (31.0) |
| fs | 16.5 ohm, 3.32 pF | 0.804 mV | 1.111 mV | 27.6 % (24.6) |
| sf | 13.2 ohm, 3.80 pF | 0.911 mV | 1.145 mV | 20.4 % (19.4) |

The admittance damps the estimate where its currents are fastest, at ff, and moves it little at
the slow corners, where it was already low. The read lobe's timing is still the block decks'
(the estimate's SAE at ff comes about 0.4 ns before the transistors' RBL trips), and the read's
column current is not timed from the macro's SAE (note 25's second step).

## 58. Fast writes behind the wordline at 1.98 V and -40 C (write_cold)
Seen: fast writes at ss with the ss passives, 1.98 V and -40 C were reported lost in words 0 and 1
of a checkerboard from 0F0F: each cell that had to go from 1 to 0 kept its 1, with D1's rising
side at the write drivers 0.2 ns after the wordline's rise. The project's whole-macro benches
ran ss at 1.62 V only, where note 56 measured D 0.8 ns ahead of the wordline. The new bench
write_cold (benches/write_cold.sp: every word and the D registers start at 0F0F, then four
checkerboard writes and their reads, fast, 20 ps step cap) prints d_lead_ns: over every write
and every D pair that moves, the time from the pair's last crossing of half VDDL at the write
drivers to the wordline's rise through half VDDL (benches/burst_post.py). On the circuit of run
AX (run AZ, schematic with the drawn blocks extracted) it reads -0.085 ns at ss, 1.98 V, -40 C and
+0.051 ns at tt, 1.98 V, -40 C. All of its reads were right there, and so were burst_fast's and
write_read's at ss, 1.98 V, -40 C, and write_cold's with a 1 ns supply ramp, 80 ns of idle and
100 ps input edges (-0.078 ns): these benches show D behind the wordline but not the lost data.
They simulate the interface's kit cells (D registers, clock gate, delay, clock buffers, the
pins' buf_2) from the kit's plain netlists, with no junction areas or wiring; with those cells extracted from their
layouts the same checkerboard at ss, 1.98 V, -40 C loses its 1-to-0 writes (words 0 and 1 read
5F5F and AFAF, D 0.24 ns behind the wordline): the extraction slows the path from CLK through
the D registers about 0.16 ns more than the wordline's. The 0.5 ns of write_lead_cold leaves room
for that.
write_cold_errors and write_lead_cold (at least 0.5 ns) hold both corners at 1.98 V and -40 C.
Cause: the D wires' RC (0.35 x 72 um into 1.13 x 1.13 um, twice, note 56) sets their edge and
does not speed up with the supply, while the clock pair, ctrl's matched delay and the wordline's
gates do. At ss the wordline's rise after the CLK pin moved from +4.8 ns at 1.62 V (note 56) to
+2.6 ns at 1.98 V, and D's last crossing at the write drivers only from +3.9 to +2.7 ns; WEP rose
at +2.2 ns, also before D had settled.
Fix: ctrl's write data replica. On a write the one-shot's set also waits for a copy of a D
pair's path past the registers (an lndrv on the speed lines, the D wires' two sections, an
rxinv and an inverter, started by ck and we through an oai21; go = not(we) or the copy's
arrival, into the set's nand3), so that the copy's RC cancels the D wires' and D leads by the
clock pair's crossing and the gates from the set to the wordline, which scale with the
transistors. Reads do not wait. In run AZ every write was right at tt, ss and ff at 1.62 and
1.98 V and -40 and 105 C, fast and LN (write_cold and write_cold_ln, make writes), D leading by
1.12 ns at the least (fast, ff, 1.98 V, -40 C; 1.22 at ff with high passives):

| D ahead of the wordline, fast / LN (ns) | 1.62 V, -40 C | 1.62 V, 105 C | 1.98 V, -40 C | 1.98 V, 105 C |
|---|---|---|---|---|
| tt | 2.23 / 5.52 | 1.94 / 5.09 | 1.35 / 3.03 | 1.40 / 3.74 |
| ss | 2.81 / 7.41 | 2.41 / 6.72 | 1.64 / 3.90 | 1.69 / 4.78 |
| ff | 1.79 / 4.20 | 1.58 / 3.95 | 1.12 / 2.42 | 1.16 / 2.97 |

The figures are on the kit's plain netlists of the interface's cells; with those cells extracted
D was 0.16 ns later against the wordline before the fix, inside the 0.5 ns of the rows, and that
case has not been simulated with the replica. The replica was first landed as commit 0d8e2a9
and reverted after its CI (run BA) failed on two counts:
- the model bench at ss stopped: the column deck (benches/model/column.sp) dropped WE 2 ns
  before the read's clock, while the held write's wordline ended after the clock's fall; RD rose
  before the replica bitline was restored and SAE fired at the read's clock, so the read found no
  Q move. The registers move WE with the clock, and so does the deck now; at ss its read is then
  right and SAE waits for the read's wordline (run BB, the column deck alone);
- CI ran past 118 minutes, with burst_ln's runs 26 to 32 minutes. Side by side in run BB,
  burst_ln at tt took 1128 s of CPU with the replica, 1106 s without it and 1041 s on cd70764,
  so the replica does not lengthen the runs; CI of 9dc5b31, without the replica, also took 116
  minutes, against 65 for the CI before it.
What the fix costs: at ss (1.62 V) a write's wordline starts up to 5.6 ns after CLK (act in
burst_fast, run BB; 3.0 for a read) and ends up to 8.3 ns after it, so its replica bitline is
restored only 0.55 ns before the next read's RD rises (write_read at ss, run BB; 1.20 ns in
burst_fast) where it had about 3 ns: if RD came first, SAE would fire before the read's wordline.
Run BA also moved bounce_ln at ff from 1.78 to 1.90 mV, supply_current at tt to 481.4 uA and
access_fast at ss to 7.655 ns. Other attempts in run AZ: the copy from ckd ended the write's set
after the clock's fall at ss (write_read there read wrong); go from rdb let a write after a read
through at sf; the copy on every access cost 9.9 uA at tt.
In run BC (CI of 831d815) every burst, March, startup and write bench read right at each of its
corners. D was ahead of the wordline by 1.05 ns at the least (burst_fast at ff; LN 2.43 ns, and
write_cold 1.64 ns at ss and 1.35 at tt, both at 1.98 V and -40 C). bounce_ln read 1.90 mV at
ff, and bounce_ln_solid 1.81 mV at ff, now met; model_agreement lay between 7.2 % (ss) and
22.7 % (fs), supply_current at tt read 481.4 uA (476.2 in run AX) and access_fast at ss 7.655
ns (7.62). Run BC took 99.8 minutes and 477.8 CPU-minutes against run AX's 66.8 and 317.8,
with every bench 1.1 to 1.7 times slower, bl_diff and sa_offset too; side by side in run BB
the model bench at fs took 1171 s with the replica and 1083 s without it.

