# Cowslip design notes

Each design failure met while building the macro: what was seen, its cause and its fix. Runs are
named by bench and corner; all figures here are schematic unless said otherwise.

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

## 11. The return bounces when the registers launch new data (open)
Seen: burst_ln in the whole-corner run (schematic; at tt still in the fast speed, note 10):
the burst's bounce sits within 1 ns after each enabled CLK rise, when the registers launch:
80-90 mV on the checkerboard writes (all 16 D bits flip), 22 mV on reads (A and WE move), none
in the idle cycle. Cause, from the waveforms and the netlist: VSS reaches the board only through
its package inductor, and the crossing wires (about 20 fF each, over the substrate) couple it to
the controller's domain; each pair's senders start from the register's Q and Q_N, which are one
inverter apart inside the kit cell (about 50-80 ps), so every change of a bit injects a net
charge into VSS instead of cancelling, and VSS rings with its inductor against about 1.5 pF.
Fix: open. The senders must launch T and C from matched points (for example both through one
inverter stage from a true and a complement taken at the same node, or a dual-rail register),
and the imbalance must be checked with the idle bounce and a pair-skew figure. Rows bounce_ln
and bounce_fast stay pending with their measured figures.

## 12. Accesses lost at ss, and a wrong LN read at fs (open)
Seen: march at ss (schematic, rerun after note 10): rows 0-3 pulsed 5 to 8 times for 10
accesses each, and a read miscompared; the March passes at tt, fs and sf. startup at tt and ss:
the read that follows the first write after the ramp never starts (act stays low at that edge
though RBL has recovered to 1.75 V). burst_ln at fs (LN):
word 5, written AAAA, reads back with its odd bits 0. Cause: not yet found. Both are at a slow
end of a speed: at ss a 10 ns fast cycle holds the one-shot, the replica restore through its
weak precharge (RBL took about 5 ns to recover at tt in the start-up run) and the next clock's
matched delay, so an edge can arrive while WL_END still holds ctrl in reset; at fs in LN the
write pulse ends with WL_END, which may come before a slow-pfet cell has flipped. Fix: open; the
next step is to probe act, WL_END and RBL around the lost edges, and the cell nodes of word 5.
