# Cowslip

Cowslip is a 16-word by 16-bit self-timed 6T SRAM macro on SKY130 1.8 V devices, for a
power-management chip. It holds trim words and the fault log beside the bandgap and the LDO
error amplifiers, on the return they share, so its headline figure is the bounce it leaves on
that return: at most 2 mV peak to peak in its low-noise speed (LN, 25 MHz) and 6 mV in its fast
speed (100 MHz). It gets there with a reduced-supply-bounce local rail: a series device Md and
a poly resistor Rd feed a 30 pF MIM reservoir Cd, whose bottom plate is the macro's local
ground, so each access is fed from Cd on chip and the package carries only the smoothed
recharge (tau = (Ron + Rd) * Cd, about 4.9 ns at tt).

The local rail and the core form an island (VSS, VDDL, Cd) that reaches the board at high
frequency only through the VSS package, so any charge that crosses between the controller's
domain and the island within a few tens of ps rings it at 4-6 GHz. Every signal therefore
crosses as a complementary pair whose two wires share one RC edge, set by a poly resistor and a
MIM in the sending domain, into receivers and senders that sit at the domain edge
(spice/boundary.spice): the island sees a short stub and one balanced receiver gate a wire.

Every block is hand-written transistors. rsb_rail, replica_col and sae_drv are drawn
(layout/core.py) and every bench simulates them extracted; the rest is schematic with estimated
wire loads. What is not met or not built stands in [signoff/pending](signoff/pending).

## Block diagram

```
 board -1.2 ohm-1.5 nH- VDD --+                                   VDDD  VSSD (controller's domain)
 board -1.2 ohm-1.5 nH- VSS --+-----------+              +--------+-----+----------------------+
                  rsb_rail    | Md-Rd-+- VDDL            | interface: latch clock gate, input  |<- CLK EN WE LN
                  (drawn)     |       Cd  |              | registers, senders with RC edges,   |<- A[3:0] D[15:0]
                              | VSS --+---+              | Q receivers, kit buffers; deep      |-> Q[15:0]
                              +-----------+ VDDL / VSS   | n-well on VSSD                      |
                                          |              +--------+-------------^--------------+
                                          |       complementary   | CK WE LN A D | Q pairs
  +---------------------------------------+-------------- domain edge ----------+--------------+
  | boundary: xrcv receivers (rxinv, latch, drivers) and qsend senders with RC edges           |
  | ctrl: one-shot set by a handshake after a matched delay; WL_END is a dominant level reset  |
  | row_decoder: 2+2 predecode, 16 rows + dummy row 17 -> WL[15:0] -> array 16 x 16 -> BL/BLB  |
  |       dummy row -> RWL -> replica_col (drawn) -> RBL -> sae_drv (drawn) -> SAE, WL_END     |
  | per column: precharge, write_driver, sense_amp, dout_latch (moves on reads only)           |
  +--------------------------------------------------------------------------------------------+
```

## Pins

| pin | kind | meaning |
|---|---|---|
| VDD, VSS | supply | the macro's own rail and return; VSS is the local ground, the substrate and Cd's bottom plate |
| VDDD, VSSD | supply | the controller's domain: feeds only the interface |
| CLK | in | a rising edge with EN = 1 starts one access; EN is held by a latch clock gate while CLK is low |
| EN, WE, A[3:0], D[15:0] | in | registered on VDDD at CLK rising, each through a kit delay cell: hold about CLK negative at every corner (an input may change at CLK rising), setup about 1 ns at ss (kit liberty figures; design note 16) |
| LN | in | 1 = low-noise speed, 0 = fast; registered on the ungated CLK; change it only with EN = 0 for one cycle before use |
| Q[15:0] | out | read data, held until the next read (writes leave it unchanged) |

## Blocks

One block a file in spice/, sizes and their reasons beside the devices.

| block | ports | what it is |
|---|---|---|
| rsb_rail (drawn) | VDD VDDL VSS | Md pfet 16 x 5 um, Rd res_high_po 5.73 x 0.6 um, Cd cap_mim_m3_1 17 x 30 x 30 um = 30.6 pF |
| bitcell | BL BLB WL VDDL VSS | 6T of two bitcell_half: PD 0.84/0.15, PA 0.42/0.15, PU 0.42/0.20 |
| array | BL[15:0] BLB[15:0] WL[15:0] VDDL VSS | 256 bit-cell instances and estimated wire loads (generated) |
| precharge | BL BLB PCB PCB_W VDDL | strong finger (fast only), weak finger (both speeds) and a cross-coupled keeper |
| write_driver | BL BLB D_T D_C WEP VSS | nfet stacks on the island's data pair |
| sense_amp | BL BLB SAE LN SO SOB VDDL VSS | StrongARM latch, input pair 3 x 0.5 um; LN leaves only the weak reset fingers |
| dout_latch | SO SOB QW VDDL VSS | NAND latch at the domain edge, beside qsend |
| replica_col (drawn) | RWL LNB RD PCB PCB_W RBL VDDL VSS | 16 replica cells at the row pitch; 6 pull RBL down in the fast speed, 4 on LN reads, 2 on LN writes |
| sae_drv (drawn) | RBL RD LN LNB SAE WL_END VDDL VSS | low-threshold trip stage; SAE on reads only, slow in LN; WL_END to ctrl |
| row_decoder | A0T A0C ... A3C WLEN LN LNB WL[15:0] RWL VDDL VSS | predecode, 16 rows, dummy row 17 (generated) |
| ctrl | CK_T ... LN_C WL_END RWL WLEN PCB PCB_W WEP RD LN LNB VDDL VSS | the self-timed one-shot; fast in both speeds but for its precharge lines |
| interface | VDDD VSSD VSS, the pins, the crossing pairs | kit clock gate, delay cells and registers; each pair from one node through lndrv, res_high_po 0.35 x 10 um and a 3.2 x 3.2 um MIM (generated) |
| boundary | the crossing pairs, the island's pairs, QW[15:0] LN LNB VDDL VSS | 21 xrcv and 16 qsend at the domain edge, and the wires' stubs (generated) |
| xrcv, qsend, rxinv | | receiver (rxinv on each wire, NAND latch, lndrv drivers); read data sender with RC edges; the receiver's input inverter, equal nfet and pfet |
| lndrv, tgdly, inv_m, nand2_m, nand3_m, oai21_m | | the project's own gates: lndrv is the two-finger edge-setting driver; tgdly an always-on transmission gate that matches a pair's two sides |
| cowslip | all pins | the macro, with estimated wire loads between blocks (generated) |

The generated netlists come from `scripts/gen_netlists.py`; the benches' stimulus, schedules and
start state from `benches/gen_stim.py`. Edit the generators, then run `make netlists` and
`make stim`. The layouts come from `layout/core.py` (`make layout`, into build/layout); their
pictures are doc/layout_rsb_rail.png, doc/layout_replica_col.png and doc/layout_sae_drv.png.

## Results

The figures are from run **W**: `bash .ci/run` on a clean clone of this design (commit f910bd8),
whose `signoff run` covers every configuration in signoff/. The macro's rows are schematic with
rsb_rail, replica_col and sae_drv extracted (Magic, capacitance); the drawn blocks' own rows are
extracted. The figures per corner are in build/signoff/cowslip/spec/table.md after a run.
Since then (commit 282d4b7 on): the benches start from conductances to their preset levels
instead of `.ic`, the March keeps trtol 7 beside d_cosim (design note 22), and burst_ln adds
breakpoints over each launch ring, after `make finestep` showed CI's settings reading its bounce
10.6 % low at tt (note 24). These change the run time, and burst_ln's figures by about +8 %
(1.862 mV at tt). Run X is the single-corner design runs of that round (`signoff sim`). The
table below is still run W's, as run Y (CI on 282d4b7) had not finished when this was written.

| row | limit | tt | worst (corner) and the others | from | state |
|---|---|---|---|---|---|
| bounce_ln, return bounce, LN | <= 2 mV | 1.72 mV | 4.65 mV (ff); sf 1.83, fs 0.99, ss 0.78 | schematic, drawn blocks extracted | unmet at ff (73.1 in run T): design note 18 |
| bounce_fast, return bounce, fast | <= 6 mV | 1.73 mV | 4.61 mV (ff); sf 1.72, fs 1.25, ss 0.94 | schematic, drawn blocks extracted | met (67.1 in run T) |
| access_fast, CLK to Q, fast | <= 6 ns | 4.30 ns | 7.90 ns (ss); sf 6.31, fs 5.48, ff 2.84 | schematic, drawn blocks extracted | unmet at ss and sf |
| access_ln, CLK to Q, LN | <= 18 ns | 8.90 ns | 17.29 ns (ss); sf 14.72, fs 10.75, ff 5.71 | schematic, drawn blocks extracted | met (26.3 at ss in run T) |
| bitline_split, split at SAE, fast, 20 samples a corner | >= 90 mV | 1669-1730 mV (samples) | 1359 mV (fs); sf 1513, ss 1549, ff 1829 | schematic, drawn blocks extracted | met (the whole swing: design note 2) |
| sa_offset, SA offset sigma, 50 samples | <= 12 mV | 8.54 mV | tt only | schematic | met (6.75 in run T, before the 3 x 0.5 um pair: design note 20) |
| read_snm, read SNM at the rail's minimum | >= 120 mV | 394 mV | 306 mV (sf); ss 390, fs 399, ff 411 | schematic | met |
| supply_current, mean VDD current, fast | <= 350 uA | 402 uA | tt only | schematic, drawn blocks extracted | unmet (346.9 in run T): design note 20 |
| march_tt, March C- over 4 words in d_cosim | = 1 | 1 | tt only | schematic, drawn blocks extracted | met |
| march, the same at every corner | = 1 | 1 | 1 at every corner | schematic, drawn blocks extracted | met |
| startup, ramp, idle start, write and read | = 1 | 1 | 1 at every corner | schematic, drawn blocks extracted | met |
| burst_fast_errors, burst_ln_errors (project) | <= 0 | 0 | 0 at every corner | schematic, drawn blocks extracted | met |
| ln_switch_errors, fast to LN and back (project; tt, ss, ff) | <= 0 | 0 | 0 at ss and ff | schematic, drawn blocks extracted | met |
| bitline_split_ln, split at SAE, LN (project) | >= 90 mV | 1690 mV | 1464 mV (sf) | schematic, drawn blocks extracted | met |
| bl_diff_reads (project) | <= 0 | 0 | 0 at every corner | schematic, drawn blocks extracted | met |
| crossing_fast, the crossings alone, fast (project) | <= 1 mV | 5.50 mV | 10.44 mV (ff); least 4.55 | schematic | unmet: design note 18 |
| crossing_ln, the crossings alone, LN (project) | <= 0.5 mV | 4.03 mV | 7.77 mV (ff); least 2.77 | schematic | unmet: design note 18 |
| snm_cell, cell SNM on the rail less 80 mV (project) | >= 120 mV | 394 mV | 305 mV (sf) | schematic | met |
| tau, rsb_rail alone (signoff/rsb_rail.toml) | >= 3.5 ns | 4.86 ns | 3.65 ns (ff) | extracted | met |
| rbl_fall, replica_col alone (signoff/replica_col.toml) | <= 0.6 ns | 0.164 ns | 0.328 ns (ss) | extracted | met |
| sae_delay, sae_drv alone (signoff/sae_drv.toml) | <= 0.4 ns | 0.224 ns | 0.381 ns (ss) | extracted | met |

The planted faults are caught in run W: the sense amplifier's input pair swapped
(tests/faults/sa_inputs_swapped.patch, row bl_diff_reads) and the VSS strap of Cd's bottom
plates left off (tests/faults/rsb_rail_strap_missing.patch, LVS of rsb_rail). The three drawn
blocks pass DRC (KLayout and Magic) and LVS in run W.

The crossing rows stand for the domain crossings alone, with every pair moving the same way
(benches/crossing.sp and crossing_ln.sp); their figures at the crossings of the ranges are in
design note 21. The burst benches move the data in a checkerboard, whose pairs partly cancel.

![burst_ln at tt](doc/burst_ln_tt.png)

burst_ln at tt (run T, the first cut, schematic; scripts/plot_burst.py): the chip-side return,
the local rail, CLK and Q0; the grey band is the checkerboard burst over which bounce_mv is read.

Not built yet (signoff/pending): the model and estimator (model_agreement, tone_25mhz), the
model's bench, the reset bench and the flow (bist_*, march16_model, flow_*), the circuit fault
that moves a model figure, the logic fault and the datasheet.

## Sign-off

The project needs `signoff`, the machine's tested sign-off command (`signoff help`). It runs
the benches at the five locked corners, with fixed-seed mismatch where a row asks for it, and
holds each figure to the specification's locked rows (signoff/cowslip.limits.toml, an unchanged
copy of the lock) and to the project's own rows (signoff/cowslip.toml). Only a run whose last
line is **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed stands
in signoff/pending.

## Commands

Both do all set-up on a fresh machine (a Python venv in build/venv from requirements.txt, the
March controller compiled for d_cosim, and the drawn blocks in build/layout):

    make tt      # every bench of the macro once at the typical corner, side by side; prints the figures
    make test    # the project's tests (pytest: measurement scripts, logic, offset search)

Clone into a path without capital letters: ngspice reads a deck in lower case, and the March's
d_cosim then looks for its compiled controller under a lower-cased path.

CI runs `bash .ci/run`: set-up, `make test`, `signoff run` on every configuration in signoff/
(cowslip, rsb_rail, replica_col, sae_drv), then it prints signoff/pending and the run's wall
time and CPU minutes. Two targets run outside CI, and their results are in doc/design-notes.md:
`make ranges` (each block's shortest bench at the crossings of the specification's ranges) and
`make finestep` (burst_ln with a 5 ps step over the burst, against CI's integration settings).

## Run time

Run W, `bash .ci/run` on a clean clone with an empty HOME on this 8-core, 24 GB machine: 95.5
minutes of wall time (set-up and tests 1.6, `signoff run` of cowslip 92.3, of the three drawn
blocks 1.6) and 446 CPU-minutes. One whole-macro ngspice holds about 4.2 GB, so CI runs five
at once (scripts/jobs.sh), and on a 2-core machine it would take about 225 minutes: the aim of
200 CPU-minutes and the 120-minute limit on 2 cores are not met (signoff/pending,
ci_cpu_minutes). Wall time of one simulation in run W, five at once (from the run folders' file times):

| bench | simulated | one run (tt / ss / ff / fs / sf) |
|---|---|---|
| march | 480 ns, with Icarus in d_cosim | 29 / 22 / 36 / 26 / 30 min |
| burst_ln | 560 ns, reltol 1e-3 | 16 / 11 / 20 / 16 / 19 min |
| burst_fast | 170 ns, reltol 1e-3, then the butterfly | 13 / 8 / 19 / 11 / 14 min |
| ln_switch | 520 ns (tt, ss, ff) | 13 / 8 / 18 min |
| startup | 1.075 us (1 us ramp) | 2.5 / 3.1 / 3.8 / 2.2 / 2.7 min |
| crossing, crossing_ln | 35 and 56 ns of the interface and boundary at a 5 ps step | 3.6-4.2 and 5.7-6.2 min |
| bl_diff | 80 ns, 20 samples a corner | about 20 s a sample |
| sa_offset | 14 transients of 3 ns, 50 samples | about 3 s a sample |

Against run T (first cut: 42 minutes, about 230 CPU-minutes) each whole-macro run takes about
twice as long: the boundary, the senders' resistors and MIMs and the extracted blocks add
devices, and each run spends about 4 minutes in its operating point (design note 8).

## Documents

- doc/design-notes.md: each design failure met while building, its cause and fix, and the
  recorded attempts at the rows that are not met.
- doc/design_review.rst: the review table, one row per finding with its test or run.
