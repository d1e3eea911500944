# Cowslip

Cowslip is a 16-word by 16-bit self-timed 6T SRAM macro on SKY130 1.8 V devices, for a
power-management chip. It holds trim words and the fault log beside the bandgap and the LDO
error amplifiers, on the return they share, so its headline figure is the bounce it leaves on
that return: at most 2 mV peak to peak in its low-noise speed (LN, 25 MHz) and 6 mV in its fast
speed (100 MHz). It gets there with a reduced-supply-bounce local rail: a series device Md and
a poly resistor Rd feed a 30 pF MIM reservoir Cd, whose bottom plate is the macro's local
ground, so each access is fed from Cd on chip and the package carries only the smoothed
recharge (tau = (Ron + Rd) * Cd, about 5 ns at tt). A second MIM capacitor Cm (33 pF) on Md's
drain makes the package current follow VDDL through (Ron || Rd) * Cm, so a fast step of VDDL
never reaches the supply pin as a current step.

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
                  rsb_rail    | Md+-Rd+- VDDL            | interface: latch clock gate, input  |<- CLK EN WE LN
                  (drawn)     |   Cm  Cd  |              | registers, senders with RC edges,   |<- A[3:0] D[15:0]
                              | VSS+---+---+             | Q receivers, kit buffers; deep      |-> Q[15:0]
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
| CLK | in | a rising edge with EN = 1 starts one access; EN is held by a latch clock gate while CLK is low, and a second gate, from EN and WE, clocks the D registers on writes alone |
| EN, WE, A[3:0], D[15:0] | in | registered on VDDD at CLK rising, each through a kit delay cell: hold about CLK negative at every corner (an input may change at CLK rising), setup about 1 ns at ss (kit liberty figures; design note 16). D is taken at write edges alone, with the same setup and hold; EN and WE also reach the write clock gate through an and2_1, whose delay adds to their setup (design note 32) |
| LN | in | 1 = low-noise speed, 0 = fast; registered on the ungated CLK; change it only with EN = 0 for one cycle before use |
| Q[15:0] | out | read data, held until the next read (writes leave it unchanged) |

## Blocks

One block a file in spice/, sizes and their reasons beside the devices.

| block | ports | what it is |
|---|---|---|
| rsb_rail (drawn) | VDD VDDL VSS | Md pfet 16 x 5 um, Rd res_high_po 5.73 x 0.6 um, Cd cap_mim_m3_1 17 x 30 x 30 um = 30.6 pF, Cm on Md's drain 18 x 30 x 30 um = 32.4 pF |
| bitcell | BL BLB WL VDDL VSS | 6T of two bitcell_half: PD 0.84/0.15, PA 0.42/0.15, PU 0.42/0.20 |
| array | BL[15:0] BLB[15:0] WL[15:0] VDDL VSS | 256 bit-cell instances and estimated wire loads (generated) |
| precharge | BL BLB PCB PCB_W VDDL | strong finger (fast only), weak finger (LN only) and a cross-coupled keeper |
| write_driver | BL BLB D_T D_C WEP VSS | nfet stacks on the island's data pair |
| sense_amp | BL BLB SAE LN SO SOB VDDL VSS | StrongARM latch, input pair 3 x 0.5 um; LN leaves only the weak reset fingers |
| dout_latch | SO SOB QW VDDL VSS | NAND latch at the domain edge, beside qsend |
| replica_col (drawn) | RWL LNB RD PCB PCB_W RBL VDDL VSS | 16 replica cells at the row pitch; 6 pull RBL down in the fast speed, 4 on LN reads, 2 on LN writes |
| sae_drv (drawn) | RBL RD LN LNB SAE WL_END VDDL VSS | low-threshold trip stage; SAE on reads only, slow in LN; WL_END to ctrl |
| row_decoder | A0T A0C ... A3C WLEN LN LNB WL[15:0] RWL VDDL VSS | predecode, 16 rows, dummy row 17 (generated) |
| ctrl | CK_T ... LN_C WL_END RWL WLEN PCB PCB_W WEP RD LN LNB VDDL VSS | the self-timed one-shot; fast in both speeds but for its precharge lines |
| interface | VDDD VSSD VSS, the pins, the crossing pairs | kit clock gates, delay cells and registers; each pair from one node through lndrv and two sections of res_high_po 0.35 x 6 um and a 2.26 x 2.26 um MIM (generated) |
| boundary | the crossing pairs, the island's pairs, QW[15:0] LN LNB VDDL VSS | 21 xrcv and 16 qsend at the domain edge, and the wires' stubs (generated) |
| xrcv, qsend, rxinv | | receiver (rxinv on each wire, NAND latch, lndrv drivers); read data sender with two-section RC edges; the receiver's input inverter, equal nfet and pfet |
| lndrv, tgdly, inv_m, nand2_m, nand3_m, oai21_m | | the project's own gates: lndrv is the two-finger edge-setting driver; tgdly an always-on transmission gate that matches a pair's two sides |
| cowslip | all pins | the macro, with estimated wire loads between blocks (generated) |

The generated netlists come from `scripts/gen_netlists.py`; the benches' stimulus, schedules and
start state from `benches/gen_stim.py`. Edit the generators, then run `make netlists` and
`make stim`. The layouts come from `layout/core.py` (`make layout`, into build/layout); their
pictures are doc/layout_rsb_rail.png, doc/layout_replica_col.png and doc/layout_sae_drv.png.

## Results

The figures are from run **AK**: `bash .ci/run` on a clean clone of commit f300020 with an empty
HOME, whose `signoff run` covers every configuration in signoff/. Since then rsb_rail has its
second pole and the LN bursts finer steps: run AL's single-corner figures for them are in design
notes 47 to 50 (bounce_ln_solid at ff 4.23 mV, model_agreement 4.7 to 23.7 %, rsb_rail's tau
at ff 4.01 ns). Run AN, the CI of a0e72f9 (schematic with the three drawn blocks extracted), read bounce_ln at 0.82 mV at tt, 0.59 at ss, 2.53 at
ff and 0.71 at fs, with the LN access at ss 17.49 ns, and burst_fast bounce_fast at 1.01 mV at tt
and 2.37 at ff, access_fast at 7.63 ns at ss and supply_current at 345.0 uA at tt. This table is
remade from the next whole CI run. The macro's rows are
schematic with rsb_rail, replica_col and sae_drv extracted (Magic, capacitance); the drawn
blocks' own rows are extracted. The figures per corner are in build/signoff/cowslip/spec/table.md
after a run, and in [doc/datasheet_rows.md](doc/datasheet_rows.md).

| row | limit | tt | worst (corner) and the others | from | state |
|---|---|---|---|---|---|
| bounce_ln, return bounce, LN | <= 2 mV | 1.50 mV | 3.40 mV (ff); sf 1.33, fs 1.03, ss 0.79 | transistors, schematic, drawn blocks extracted | unmet at ff: design notes 18, 24, 31 and 40 |
| bounce_fast, return bounce, fast | <= 6 mV | 1.42 mV | 3.35 mV (ff); sf 1.41, fs 0.97, ss 0.92 | transistors, schematic, drawn blocks extracted | met |
| access_fast, CLK to Q, fast | <= 6 ns | 4.26 ns | 7.63 ns (ss); sf 6.15, fs 5.40, ff 2.80 | schematic, drawn blocks extracted | unmet at ss and sf: design note 23 |
| access_ln, CLK to Q, LN | <= 18 ns | 8.90 ns | 17.42 ns (ss); sf 14.78, fs 10.76, ff 5.73 | schematic, drawn blocks extracted | met |
| bitline_split, split at SAE, fast, 20 samples a corner | >= 90 mV | see table | 1389 mV (fs) | schematic, drawn blocks extracted | met (the whole swing: design note 2) |
| sa_offset, SA offset sigma, 50 samples | <= 12 mV | 8.54 mV | tt only | schematic | met |
| sa_offset_cold, SA offset sigma at ss, 20 samples (project) | <= 12 mV | | 8.07 mV (ss only) | schematic | met: design note 41 |
| read_snm, read SNM at the rail's minimum | >= 120 mV | 395 mV | 311 mV (sf); ss 393, fs 401, ff 412 | schematic | met |
| supply_current, mean VDD current, fast | <= 350 uA | 347.5 uA | tt only | schematic, drawn blocks extracted | met: design note 39 |
| supply_current_margin, the same with 10 % margin (project) | <= 315 uA | 347.5 uA | tt only | schematic, drawn blocks extracted | unmet: design notes 39 and 42 |
| march_tt, march: March C- over 4 words in d_cosim | = 1 | 1 | 1 at every corner | schematic, drawn blocks extracted | met |
| startup, ramp, idle start, write and read | = 1 | 1 | 1 at every corner | schematic, drawn blocks extracted | met |
| model_agreement, model against transistors, LN bounce | <= 30 % | 20.8 % | 26.7 % (sf); ss 23.6, ff 20.1, fs 5.5 | model and estimator against transistors | met: design notes 25 and 37 |
| tone_25mhz, 25 MHz line on VSS, LN (stretch) | <= -70 dBV | -79.0 dBV | -76.6 dBV (ff); fs -80.0, sf -83.9, ss -84.4 | model and estimator | met |
| bist_bench, march16_model: 16-word March on the model | 0 failed, = 1 | 0, 1 | no corners | model (Icarus) | met |
| bist_reset, unknown outputs after reset | <= 0 | 0 | no corners | RTL (Icarus) | met |
| flow_setup, flow_hold: routed controller, ss and ff, 5 % derate | >= 0 ns | 1.606, 0.075 ns | no corners | ORFS on sky130_fd_sc_hd | met |
| flow_violations, flow_period, flow_derate | 0, <= 10 ns, >= 5 % | 0, 10, 5 | no corners | ORFS | met |
| burst_fast_errors, burst_ln_errors (project) | <= 0 | 0 | 0 at every corner | schematic, drawn blocks extracted | met |
| bounce_ln_solid, return bounce, LN, solid pattern (project; tt, ff) | <= 2 mV | 1.80 mV | 4.22 mV (ff) | transistors, schematic, drawn blocks extracted | unmet at ff: design notes 32 and 34 |
| burst_ln_solid_errors (project; tt, ff) | <= 0 | 0 | 0 at ff | schematic, drawn blocks extracted | met |
| ln_switch_errors, fast to LN and back (project; tt, ss, ff) | <= 0 | 0 | 0 at ss and ff | schematic, drawn blocks extracted | met |
| bitline_split_ln, split at SAE, LN (project) | >= 90 mV | 1690 mV | 1463 mV (sf) | schematic, drawn blocks extracted | met |
| bl_diff_reads (project) | <= 0 | 0 | 0 at every corner | schematic, drawn blocks extracted | met |
| crossing_fast, the crossings alone, fast (project) | <= 1 mV | 2.41 mV | 5.37 mV (ff); sf 3.39, fs 2.51, ss 2.30 | schematic | unmet: design notes 18, 28 and 31 |
| crossing_ln, the crossings alone, LN (project) | <= 0.5 mV | 1.86 mV | 4.02 mV (ff); sf 2.28, ss 1.75, fs 1.29 | schematic | unmet: design notes 18, 28 and 31 |
| snm_cell, cell SNM on the rail less 80 mV (project) | >= 120 mV | 394 mV | 305 mV (sf) | schematic | met |
| model_rail_tau, the estimator's rail, recharge (project) | >= 3.5 ns | 4.86 ns | 3.65 ns (ff); fs 5.03, sf 5.19, ss 6.27 | the estimator's deck, drawn rail extracted | met |
| model_rail_droop, the estimator's rail, one 2 pC access (project) | <= 70 mV | 56.0 mV | 61.0 mV (ff); sf 56.3, fs 56.1, ss 51.2 | the estimator's deck, drawn rail extracted | met |
| tau, rsb_rail alone (signoff/rsb_rail.toml) | >= 3.5 ns | 4.86 ns | 3.65 ns (ff) | extracted | met |
| rbl_fall, replica_col alone (signoff/replica_col.toml) | <= 0.6 ns | 0.164 ns | 0.328 ns (ss) | extracted | met |
| sae_delay, sae_drv alone (signoff/sae_drv.toml) | <= 0.4 ns | 0.224 ns | 0.381 ns (ss) | extracted | met |

The planted faults are caught in run AK: the sense amplifier's input pair swapped
(tests/faults/sa_inputs_swapped.patch, row bl_diff_reads), Cd drawn one row of MIM units short
(tests/faults/cd_row_missing.patch, row model_rail_tau), the VSS strap of Cd's bottom plates
left off (tests/faults/rsb_rail_strap_missing.patch, LVS of rsb_rail) and the March's last
element ending one word early (tests/faults/march_last_word.patch, row bist_bench). The three
drawn blocks pass DRC (KLayout and Magic) and LVS in run AK.

With the rail's second pole the reads' recharge step is gone (design note 47), and at ff the LN
bounce rows are set by the crossings: each write's launch of the D pairs and each read's Q
crossing (design note 48). burst_ln_solid and the model bench's burst set breakpoints every
20 ps over every event of each measured access at every corner, which reads within 1 % of a 5 ps
step at ff; burst_ln sets them over the events of tt and ff alone, so its figures at ss, sf and
fs read the Q crossing low (design note 49).

The crossing rows stand for the domain crossings alone (benches/crossing.sp and crossing_ln.sp):
every input pair switches one way on a write after a read, A and D switch back on a write after
a write, and all 16 Q pairs flip. Their figures at the crossings of the ranges are in design
note 21. The checkerboard bursts move the data pairs half each way, so they partly cancel; the
solid-pattern LN burst (benches/burst_ln_solid.sp) moves all 16 together.

![burst_ln at ff](doc/plot_burst_ln.png)

burst_ln at ff, its worst corner (run AK, transistors, schematic with the drawn blocks
extracted; scripts/datasheet.py): the local rail and the chip-side return.


## Model and logic

model/cowslip.sv is a real-number model of the macro with its pins and both speeds. Each access
follows the delay table that model/blocks.py measures from small block decks (benches/model/)
at the run's corner, and the model writes a record of its events. model/estimator.py turns the
record into current after the time-series divided capacitance model (Nagata et al., "Physical
Design Guides for Substrate Noise Reduction in CMOS Digital Circuits", section IV-C): each
event is a triangle with its block's measured peak and width, summed in 10 ps slots on VDDL and
across the crossings, and the sum drives rsb_rail and the package network in ngspice. This is
an estimate of switched-capacitance current, not device noise. The model bench
(`python3 model/bench.py`, signoff's bench `model`) runs the blocks, the model and the estimator
on a short LN checkerboard burst, the transistors on the same burst, and the model alone on a
long one for the 25 MHz tone. The rail that the estimator drives is also measured alone
(`python3 model/rail.py`, signoff's bench `model_rail`): one access of the 2 pC write budget on
VDDL through the estimator's own network gives VDDL's droop and the time constant of its
recharge, held to the rail's budgets by the project rows model_rail_droop and model_rail_tau.
That bench takes seconds a corner, so the model's planted circuit fault is aimed at it.

rtl/march_bist.sv is the March C- controller. rtl/tb_bist.sv runs the 16-word March on the
model with miscompares injected into its array, and rtl/tb_reset.sv checks that no output is
unknown after reset (`make bist`, signoff's benches `bist` and `bist_reset`). flow/run.sh takes
the controller through the stock OpenROAD flow on sky130_fd_sc_hd at 10 ns, timed at
ss_n40C_1v60 and ff_n40C_1v95 with a 5 % derate (`make flow`, signoff's bench `bist_flow`).

The datasheet is [doc/datasheet.md](doc/datasheet.md); its row table and plots are made by
`make datasheet RUN=NAME` from a run of signoff/cowslip.toml.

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
(cowslip, rsb_rail, replica_col, sae_drv), then it prints the minutes of the simulations by
bench, signoff/pending, and the run's wall time and CPU minutes. `.ci/run` needs PDK_ROOT and FLOW_HOME (OpenROAD-flow-scripts' flow
folder) set. Two targets run outside CI, and their results are in doc/design-notes.md:
`make ranges` (each block's shortest bench at the crossings of the specification's ranges) and
`make finestep` (burst_ln with a 5 ps step over the burst, against CI's integration settings).
`make bist` and `make flow` run the logic's benches alone, and `make datasheet RUN=NAME` remakes
the datasheet's table and plots from a finished run.

## Run time

Run AK, `bash .ci/run` on a clean clone with an empty HOME on this 8-core, 24 GB machine: 66
minutes of wall time (set-up and tests 2.0, `signoff run` of cowslip 62.2, of the three drawn
blocks 1.2) and 248.9 CPU-minutes by the run's own closing line. A whole-macro ngspice holds 4.2
to 5.4 GB, so CI runs four at once (scripts/jobs.sh; design note 36). On a 2-core machine it
would take about 125 minutes: the aim of 200 CPU-minutes and the 120-minute limit on 2 cores
are not met (signoff/pending, ci_cpu_minutes; design notes 30, 33, 35, 38 and 43). Since run AK
the LN bursts, the model bench's burst and startup carry breakpoints every 20 ps over their
accesses' events, and write_read is a new bench (design notes 49 and 50): more CPU time, which
the next CI run measures. In run AN burst_ln took about 19 minutes a corner beside three other
runs (11 to 13 in run AK), and `signoff run` of cowslip was still running after 48 minutes, with
the model bench, the March and the shorter benches left.

CI prints the minutes of every simulation by bench (scripts/run_minutes.py, from the run
folders' file times; each ngspice runs on one thread, four at once on eight cores, so these are
their CPU minutes). Run AK:

| bench | simulated | runs | minutes | one run (tt / ss / ff / fs / sf) | run AI |
|---|---|---|---|---|---|
| burst_ln | 520 ns, reltol 1e-3, breakpoints over each launch ring, bypass | 5 | 55.6 | 10.7 / 11.0 / 12.8 / 10.2 / 11.0 | 55.4 |
| march | 480 ns, with Icarus in d_cosim, bypass | 5 | 52.3 | 8.0 / 7.9 / 20.2 / 7.3 / 9.0 | 58.3 |
| model | block decks, 220 ns of the whole macro in LN, the model and the estimator | 5 | 36.2 | 6.8 / 7.1 / 7.8 / 7.1 / 7.4 | 36.5 |
| burst_fast | 160 ns, reltol 1e-3, bypass, then the butterfly on a circuit of its own | 5 | 19.3 | 3.8 / 3.4 / 5.3 / 3.2 / 3.7 | 18.8 |
| ln_switch | 480 ns (tt, ss, ff), bypass | 3 | 17.4 | 4.9 / 4.9 / 7.6 / - / - | 18.5 |
| bl_diff | 52 ns, bypass, 20 samples a corner | 105 | 16.8 | about 0.16 a sample | 21.6 with the fault's runs |
| crossing_ln | 56 ns, steps near 4 ps over the measured events | 5 | 11.5 | 2.3 / 2.1 / 2.4 / 2.3 / 2.3 | 10.7 |
| startup | 1.075 us (1 us ramp) | 5 | 10.9 | 1.9 / 2.1 / 2.9 / 1.8 / 2.2 | 12.4 |
| burst_ln_solid | 240 ns (tt, ff), as burst_ln | 2 | 10.3 | 4.8 / - / 5.5 / - / - | 11.8 |
| crossing | 35 ns, steps near 4 ps over the measured events | 5 | 8.3 | 1.6 / 1.7 / 1.7 / 1.7 / 1.6 | 8.5 |
| sa_offset | 14 transients of 3 ns (a repeat over 12 ns where undecided), 50 samples at tt and 20 at ss | 70 | 2.6 | 0.1 at most | 1.9 |
| the faults' runs | bl_diff with the swapped pair, the rail fault, the March fault | 14 | 2.5 | | |
| bist_flow, bist, bist_reset | the ORFS flow on 2 cores, Icarus | 3 | 0.9 | | 0.9 |
| model_rail, butterfly | seconds each | 10 | 0.0 | | 0.1 |
| sae_drv, replica_col, rsb_rail | their own configurations | 16 | 1.9 | | 2.0 |

The cowslip benches add up to 244.9 minutes, and set-up and the tests take the rest. Against run
AI, bl_diff's bypass and the LN benches' shorter idle start (design notes 38 and 43) took off
about 6 minutes, the March at ff took 20.2 minutes instead of 22.5 (runs beside others vary by
about 10 %), and the cold offset row added 0.7.

## Documents

- doc/design-notes.md: each design failure met while building, its cause and fix, and the
  recorded attempts at the rows that are not met.
- doc/design_review.rst: the review table, one row per finding with its test or run.
