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
The controller's domain reaches the board through its own package, as every chip rail does, and
the interface holds 100.8 pF of stacked MIM (Cdec) between VDDD and VSSD, so that the pin drivers' and
the interface's edges are fed on chip: without it the domain swung about 60 mV between its rails
at tt, and the deep n-well and the crossings carried that swing into VSS (design note 52).

Every block is hand-written transistors. rsb_rail, replica_col and sae_drv are drawn
(layout/core.py) and every bench simulates them extracted; the rest is schematic with estimated
wire loads. What is not met or not built stands in [signoff/pending](signoff/pending).

## Block diagram

```
 board -1.2 ohm-1.5 nH- VDD --+               board -1.2 ohm-1.5 nH- VDDD  VSSD (controller's domain)
 board -1.2 ohm-1.5 nH- VSS --+-----------+              +--------+-----+----------------------+
                  rsb_rail    | Md+-Rd+- VDDL            | interface: latch clock gate, input  |<- CLK EN WE LN
                  (drawn)     |   Cm  Cd  |              | registers, senders with RC edges,   |<- A[3:0] D[15:0]
                              | VSS+---+---+             | Q receivers, kit buffers; deep      |-> Q[15:0]
                              +-----------+ VDDL / VSS   | n-well on VDDD; Cdec VDDD to VSSD   |
                                          |              +--------+-------------^--------------+
                                          |       complementary   | CK WE LN A D | Q pairs
  +---------------------------------------+-------------- domain edge ----------+--------------+
  | boundary: xrcv receivers (rxinv, latch, drivers) and qsend senders with RC edges           |
  | ctrl: one-shot set by a handshake after a matched delay, on writes also after a copy of    |
  |       the D wires' path (the write data replica); WL_END is a dominant level reset         |
  | row_decoder: 2+2 predecode, 16 rows + dummy row 17 -> WL[15:0] -> array 16 x 16 -> BL/BLB  |
  |       dummy row -> RWL -> replica_col (drawn) -> RBL -> sae_drv (drawn) -> SAE, WL_END     |
  | per column: precharge, write_driver, sense_amp, dout_latch (moves on reads only)           |
  +--------------------------------------------------------------------------------------------+
```

## Pins

| pin | kind | meaning |
|---|---|---|
| VDD, VSS | supply | the macro's own rail and return; VSS is the local ground, the substrate and Cd's bottom plate |
| VDDD, VSSD | supply | the controller's domain: feeds only the interface, which holds its own 100.8 pF of decoupling between them |
| CLK | in | a rising edge with EN = 1 starts one access; EN is held by a latch clock gate while CLK is low, and a second gate, from EN and WE, clocks the D registers on writes alone |
| EN, WE, A[3:0], D[15:0] | in | registered on VDDD at CLK rising, each through a kit delay cell: hold about CLK negative at every corner (an input may change at CLK rising), setup about 1 ns at ss (kit liberty figures; design note 16); at sf a write whose EN, WE and D change 1 ns before CLK rising fails (the D registers keep the previous word), and setup there has not been characterised. D is taken at write edges alone, with the same setup and hold; EN and WE also reach the write clock gate through an and2_1, whose delay adds to their setup (design note 32) |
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
| ctrl | CK_T ... LN_C WL_END RWL WLEN PCB PCB_W WEP RD LN LNB VDDL VSS | the self-timed one-shot; fast in both speeds but for its precharge lines; on writes its set also waits for the write data replica, a copy of a D wire's sender, two RC sections and receiver, so that D reaches the write drivers before WEP and the wordline at every supply and temperature |
| interface | VDDD VSSD VSS, the pins, the crossing pairs | kit clock gates, delay cells and registers; each pair from one node through lndrv and two sections of res_high_po and MIM, 0.35 x 6 um and 2.26 x 2.26 um (0.35 x 72 um and 1.13 x 1.13 um on the D pairs); Cdec, 28 cap_mim_m3_2 units of 30 x 30 um stacked on 28 of cap_mim_m3_1, 100.8 pF from VDDD to VSSD in 25,200 um2 (generated) |
| boundary | the crossing pairs, the island's pairs, QW[15:0] LN LNB VDDL VSS | 21 xrcv and 16 qsend at the domain edge, and the wires' stubs (generated) |
| xrcv, qsend, rxinv | | receiver (rxinv on each wire, NAND latch, lndrv drivers); read data sender with two-section RC edges; the receiver's input inverter, equal nfet and pfet |
| lndrv, tgdly, inv_m, nand2_m, nand3_m, oai21_m | | the project's own gates: lndrv is the two-finger edge-setting driver; tgdly an always-on transmission gate that matches a pair's two sides |
| cowslip | all pins | the macro, with estimated wire loads between blocks (generated) |

The generated netlists come from `scripts/gen_netlists.py`; the benches' stimulus, schedules and
start state from `benches/gen_stim.py`. Edit the generators, then run `make netlists` and
`make stim`. The layouts come from `layout/core.py` (`make layout`, into build/layout); their
pictures are doc/layout_rsb_rail.png, doc/layout_replica_col.png and doc/layout_sae_drv.png.

## Results

The figures are from run **BC**: `bash .ci/run` on a clean clone of commit 831d815 with an empty
HOME, whose `signoff run` covers every configuration in signoff/. It ended FAILED on one count:
bounce_ln_solid, met at both its corners, still had its row in signoff/pending, since removed;
every other failure stood on signoff/pending. The macro's rows are schematic with rsb_rail, replica_col and sae_drv
extracted (Magic, capacitance); the drawn blocks' own rows are extracted. The figures per corner
are in build/signoff/cowslip/spec/table.md after a run, and in
[doc/datasheet_rows.md](doc/datasheet_rows.md).

| row | limit | tt | worst (corner) and the others | from | state |
|---|---|---|---|---|---|
| bounce_ln, return bounce, LN | <= 2 mV | 0.93 mV | 1.90 mV (ff); fs 1.06, sf 0.93, ss 0.78 | transistors, schematic, drawn blocks extracted | met: design notes 56 and 58 |
| bounce_fast, return bounce, fast | <= 6 mV | 0.76 mV | 1.48 mV (ff); fs 0.76, sf 0.65, ss 0.46 | transistors, schematic, drawn blocks extracted | met |
| access_fast, CLK to Q, fast | <= 6 ns | 4.27 ns | 7.655 ns (ss); sf 6.16, fs 5.42, ff 2.82 | schematic, drawn blocks extracted | unmet at ss and sf: design notes 23 and 44 |
| access_ln, CLK to Q, LN | <= 18 ns | 9.03 ns | 17.55 ns (ss); sf 14.88, fs 11.07, ff 5.74 | schematic, drawn blocks extracted | met |
| bitline_split, split at SAE, fast, 20 samples a corner | >= 90 mV | 1671 mV (lowest sample) | 1366 mV (fs); ss 1551, sf 1520, ff 1809 | schematic, drawn blocks extracted | met (the whole swing: design note 2) |
| sa_offset, SA offset sigma, 50 samples | <= 12 mV | 8.54 mV | tt only | schematic | met |
| sa_offset_cold, SA offset sigma at ss, 20 samples (project) | <= 12 mV | | 8.07 mV (ss only) | schematic | met: design note 41 |
| read_snm, read SNM at the rail's minimum | >= 120 mV | 397 mV | 314 mV (sf); ss 396, fs 402, ff 413 | schematic | met |
| supply_current, mean current into VDD and VDDD, fast | <= 350 uA | 481.4 uA | tt only | schematic, drawn blocks extracted | unmet: design notes 53, 55, 56 and 58 |
| supply_current_margin, the same with 10 % margin (project) | <= 315 uA | 481.4 uA | tt only | schematic, drawn blocks extracted | unmet: design notes 39 and 42 |
| march_tt, march: March C- over 4 words in d_cosim | = 1 | 1 | 1 at every corner | schematic, drawn blocks extracted | met |
| startup, ramp, idle start, write and read | = 1 | 1 | 1 at every corner | schematic, drawn blocks extracted | met |
| model_agreement, model against transistors, LN bounce | <= 30 % | 21.6 % | 22.7 % (fs); ff 21.9, sf 20.1, ss 7.2 | model and estimator against transistors | met: design notes 54, 57 and 58 |
| tone_25mhz, 25 MHz line on VSS, LN (stretch) | <= -70 dBV | -79.8 dBV | -77.1 dBV (ff); fs -81.0, sf -84.8, ss -85.9 | model and estimator | met |
| bist_bench, march16_model: 16-word March on the model | 0 failed, = 1 | 0, 1 | no corners | model (Icarus) | met |
| bist_reset, unknown outputs after reset | <= 0 | 0 | no corners | RTL (Icarus) | met |
| flow_setup, flow_hold: routed controller, ss and ff, 5 % derate | >= 0 ns | 1.606, 0.075 ns | no corners | ORFS on sky130_fd_sc_hd | met |
| flow_violations, flow_period, flow_derate | 0, <= 10 ns, >= 5 % | 0, 10, 5 | no corners | ORFS | met |
| burst_fast_errors, burst_ln_errors (project) | <= 0 | 0 | 0 at every corner | schematic, drawn blocks extracted | met |
| bounce_ln_solid, return bounce, LN, solid pattern (project; tt, ff) | <= 2 mV | 1.34 mV | 1.81 mV (ff) | transistors, schematic, drawn blocks extracted | met: design notes 47 to 49, 52, 56 and 58 |
| burst_ln_solid_errors (project; tt, ff) | <= 0 | 0 | 0 at ff | schematic, drawn blocks extracted | met |
| ln_switch_errors, fast to LN and back (project; tt, ss, ff) | <= 0 | 0 | 0 at ss and ff | schematic, drawn blocks extracted | met |
| write_cold_errors, write_lead_cold: fast writes from 0F0F, how far D at the write drivers is ahead of the wordline, 1.98 V and -40 C (project; ss, tt) | 0; >= 0.5 ns | 0; 1.35 ns | ss 0; 1.64 ns | schematic, drawn blocks extracted | met: design note 58 |
| write_lead, write_lead_ln: the same, fast and LN bursts (project) | >= 0.5 ns | 1.60 ns; 3.92 ns | 1.05 ns (ff, fast); fs 1.73, sf 2.47, ss 2.83; LN 2.43 (ff) | schematic, drawn blocks extracted | met: design note 58 |
| bitline_split_ln, split at SAE, LN (project) | >= 90 mV | 1692 mV | 1471 mV (sf) | schematic, drawn blocks extracted | met |
| bl_diff_reads (project) | <= 0 | 0 | 0 at every corner | schematic, drawn blocks extracted | met |
| crossing_fast, the crossings alone, fast (project) | <= 1 mV | 1.19 mV | 2.19 mV (ff); lowest 0.97 (ss) | schematic | unmet: design notes 18, 28, 31, 48 and 56 |
| crossing_ln, the crossings alone, LN (project) | <= 0.5 mV | 0.86 mV | 1.97 mV (ff); lowest 0.66 (fs) | schematic | unmet: design notes 18, 28, 31, 48 and 56 |
| snm_cell, cell SNM on the rail less 80 mV (project) | >= 120 mV | 394 mV | 305 mV (sf) | schematic | met |
| model_rail_tau, the estimator's rail, recharge (project) | >= 3.5 ns | 5.37 ns | 4.02 ns (ff); fs 5.59, sf 5.95, ss 6.99 | the estimator's deck, drawn rail extracted | met |
| model_rail_droop, the estimator's rail, one 2 pC access (project) | <= 70 mV | 54.2 mV | 58.7 mV (ff); fs 54.3, sf 54.1, ss 49.7 | the estimator's deck, drawn rail extracted | met |
| tau, rsb_rail alone (signoff/rsb_rail.toml) | >= 3.5 ns | 5.35 ns | 4.01 ns (ff) | extracted | met |
| rbl_fall, replica_col alone (signoff/replica_col.toml) | <= 0.6 ns | 0.164 ns | 0.328 ns (ss) | extracted | met |
| sae_delay, sae_drv alone (signoff/sae_drv.toml) | <= 0.4 ns | 0.224 ns | 0.381 ns (ss) | extracted | met |

The planted faults are caught in run BC: the sense amplifier's input pair swapped
(tests/faults/sa_inputs_swapped.patch, row bl_diff_reads), Cd drawn one row of MIM units short
(tests/faults/cd_row_missing.patch, row model_rail_tau), the VSS strap of Cd's bottom plates
left off (tests/faults/rsb_rail_strap_missing.patch, LVS of rsb_rail) and the March's last
element ending one word early (tests/faults/march_last_word.patch, row bist_bench). The three
drawn blocks pass DRC (KLayout and Magic) and LVS in run BC.

With the rail's second pole the reads' recharge step is gone (design note 47), and at ff the LN
bounce rows are set by the crossings (design note 48). Since the D wires' edges are set by their
RC in both speeds (design note 56), each read's Q crossing sets bounce_ln at ff, and on the solid
pattern the second write's launch joins it. The LN bursts set breakpoints every 20 ps over the events of each
measured access at the corners they run, which reads within 1.5 % of a 5 ps step at ff and
0.3 % at ss (design notes 49 and 51): the model bench's burst at every corner, burst_ln_solid at
tt and ff. burst_ln sets them over the events of tt and ff alone, so its figures at ss, sf and fs
read the Q crossing low. burst_fast has no breakpoints and a 100 ps step cap, which reads the
island's ring low, and its bounce figures have not been checked against a fine step.

The crossing rows stand for the domain crossings alone (benches/crossing.sp and crossing_ln.sp):
every input pair switches one way on a write after a read, A and D switch back on a write after
a write, and all 16 Q pairs flip. Their figures at the crossings of the ranges are in design
note 21. The checkerboard bursts move the data pairs half each way, so they partly cancel; the
solid-pattern LN burst (benches/burst_ln_solid.sp) moves all 16 together.

![burst_ln at ff](doc/plot_burst_ln.png)

burst_ln at ff, its worst corner (run BC, transistors, schematic with the drawn blocks
extracted; scripts/datasheet.py): the local rail and the chip-side return.


## Model and logic

model/cowslip.sv is a real-number model of the macro with its pins and both speeds. Each access
follows the delay table that model/blocks.py measures from small block decks (benches/model/)
at the run's corner (a write's wordline from its own delay, clk_to_wl_write, since ctrl holds a
write for its write data replica), and the model writes a record of its events. model/estimator.py turns the
record into current after the time-series divided capacitance model (Nagata et al., "Physical
Design Guides for Substrate Noise Reduction in CMOS Digital Circuits", section IV-C): each
event is a triangle with its block's measured peak and width, summed in 10 ps slots on VDDL and
across the crossings, and the sum drives rsb_rail and the package network in ngspice, with the
controller's domain behind its own packages and the interface's wells and decoupling read from
its schematic, and the island's own admittance between VDDL and VSS beside the rail, which
model/island.py fits as a series R and C from an AC run of the idle macro at the run's corner
(design note 57). This is
an estimate of switched-capacitance current, not device noise. The model bench
(`python3 model/bench.py`, signoff's bench `model`) runs the blocks, the model and the estimator
on a short LN checkerboard burst, the transistors on the same burst, the island's AC run, and
the model alone on a long one for the 25 MHz tone. The rail that the estimator drives is also measured alone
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
folder) set. Three targets run outside CI, and their results are in doc/design-notes.md:
`make ranges` (each block's shortest bench at the crossings of the specification's ranges),
`make writes` (write_cold and write_cold_ln, fast and LN writes, at tt, ss and ff at 1.62 and
1.98 V and -40 and 105 C) and `make finestep` (burst_ln with a 5 ps step over the burst, against
CI's integration settings).
`make bist` and `make flow` run the logic's benches alone, and `make datasheet RUN=NAME` remakes
the datasheet's table and plots from a finished run.

## Run time

Run BC, `bash .ci/run` on a clean clone with an empty HOME on this 8-core, 24 GB machine, with no
other job beside it: 99.8 minutes of wall time (set-up and tests 2.0, `signoff run` of cowslip
96.5, of the three drawn blocks 1.3) and 477.8 CPU-minutes by the run's own closing line. A
whole-macro ngspice holds 4.2 GB, so CI runs five at once (scripts/jobs.sh; design notes 36 and
51). On a 2-core machine it would take about 4 hours: the aim of 200 CPU-minutes is not met
(signoff/pending, ci_cpu_minutes), and the 120-minute limit is met on eight cores with 20
minutes to spare. Every bench took 1.1 to 1.7 times its minutes of run AX (66.8 minutes, 317.8
CPU-minutes), bl_diff and sa_offset too, which the write data replica does not touch; side by
side in run BB the replica cost 2 % of burst_ln's time at tt and 8 % of the model bench's at fs
(design note 58). CI of 9dc5b31, before the replica, took 116 minutes.

CI prints the minutes of every simulation by bench (scripts/run_minutes.py, from the run
folders' file times; each ngspice runs on one thread, five at once on eight cores, so these are
their CPU minutes). Run BC:

| bench | simulated | runs | minutes | longest run | run AX |
|---|---|---|---|---|---|
| burst_ln | 520 ns, reltol 1e-3, breakpoints over the events of tt and ff, bypass | 5 | 107.1 | 23.7 | 73.4 |
| model | block decks, the idle macro's AC run, 220 ns of the whole macro in LN with breakpoints over the corner's events, the model and the estimator | 5 | 99.9 | 22.2 | 65.7 |
| march | 480 ns, with Icarus in d_cosim, bypass | 5 | 83.5 | 30.0 | 56.2 |
| startup | 1.075 us (1 us ramp), breakpoints over ctrl's set | 5 | 32.3 | 7.0 | 18.7 |
| bl_diff | 52 ns, bypass, 20 samples a corner | 105 | 27.8 | 0.4 | 16.6 |
| burst_fast | 160 ns, reltol 1e-3, bypass, then the butterfly on a circuit of its own | 5 | 27.8 | 7.8 | 21.0 |
| ln_switch | 480 ns (tt, ss, ff), bypass | 3 | 22.4 | 9.6 | 17.7 |
| burst_ln_solid | 240 ns (tt, ff), as burst_ln | 2 | 19.0 | 9.9 | 14.7 |
| write_cold | 130 ns (ss, tt at 1.98 V, -40 C), 20 ps cap | 2 | 15.6 | 7.8 | |
| crossing_ln | 56 ns, steps near 4 ps over the measured events | 5 | 12.8 | 2.8 | 9.9 |
| crossing | 35 ns, steps near 4 ps over the measured events | 5 | 10.3 | 2.2 | 8.2 |
| write_read | 105 ns (ss, sf), 50 ps cap | 2 | 6.5 | 3.3 | 5.7 |
| sa_offset | 14 transients of 3 ns (a repeat over 12 ns where undecided), 50 samples at tt and 20 at ss | 70 | 3.8 | 0.1 | 2.8 |
| the faults' runs | bl_diff with the swapped pair, the rail fault, the March fault | 14 | 2.8 | | 2.1 |
| bist_flow, bist, bist_reset | the ORFS flow on 2 cores, Icarus | 3 | 1.4 | | 0.9 |
| model_rail, butterfly | seconds each | 10 | 0.0 | | 0.0 |
| sae_drv, replica_col, rsb_rail | their own configurations | 16 | 2.0 | | 1.8 |

The cowslip benches add up to 473.2 minutes.

## Documents

- doc/design-notes.md: each design failure met while building, its cause and fix, and the
  recorded attempts at the rows that are not met.
- doc/design_review.rst: the review table, one row per finding with its test or run.
