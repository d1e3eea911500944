Cowslip design review
=====================

One row per finding of the plan's review (DR-1 to DR-13), of the second review of the plan
(R2-1), of the review of the first cut (R3-1 to R3-8) and of the review of the drawn core
(R4-1 to R4-9), of the review of the fourth landing's rail and bounce figures (R5-1 to
R5-5) and of the findings filed against the fifth landing (F-1 to F-4). Severity is the finding's effect if
left: **binding** (a locked row fails), **function** (wrong data or a lost access),
**budget** (a plan figure that could not hold) or **method** (a figure that could not be
trusted). State: **fixed** (the named run shows it), **built** (the fix is in the circuit or
bench, with its last result), **open** (listed in ``signoff/pending``). Runs are named in
``doc/design-notes.md``; figures are schematic unless said to be extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 26 22 16

   * - ID
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - DR-1
     - the replica wordline skipped the decoder, so SAE fired early (fast read at tt; LN at fs
       and ss)
     - binding
     - RWL from a dummy decode row 17 with the same gate, driver and load
     - ``benches/bl_diff.sp``, rows ``bitline_split`` and ``bitline_split_ln``
     - fixed (run T); the split is the whole swing, see R3-7
   * - DR-2
     - crossing gates driven by fast VDDD edges put 4-5 fC a bit into the return
     - binding
     - complementary pairs from one node; replaced by the crossing budget of R3-1
     - ``benches/crossing.sp``, ``benches/crossing_ln.sp``
     - see R3-1
   * - DR-3
     - interface nfet bodies on VSSD hid their junctions from VSS
     - method
     - deep n-well: bodies on VSSD with the kit's pw2dn and ps2dn diodes
     - ``spice/interface.spice``
     - built
   * - DR-4
     - a plain clock gate made stray and runt accesses when EN moved after CLK
     - function
     - latch clock gate; every input through a kit delay cell (note 16)
     - ``burst_post.py`` and ``march_post.py`` count one wordline pulse per enabled edge
     - fixed (run T)
   * - DR-5
     - in LN the crossed clock raced the crossed data at ss
     - function
     - inputs registered on VDDD, levels cross; ctrl waits a matched delay
     - ``burst_ln``, ``ln_switch`` at every corner they run
     - fixed (run T); the delay is fast in both speeds since note 18
   * - DR-6
     - burst figures printed on wrong data; SAE on writes overwrote Q
     - function
     - figures only when errors = 0; Q preset to the inverse; SAE on reads only
     - ``tests/test_burst_post.py``, rows ``burst_fast_errors``, ``burst_ln_errors``
     - fixed
   * - DR-7
     - the offset search could drift or stick to an end
     - method
     - binary search with ``alter`` on one source; both ends and a repeat checked
     - ``tests/test_sa_offset.py`` with planted offsets of +10 and -10 mV
     - fixed
   * - DR-8
     - no defined start state: RBL at 0 V held SAE and WL_END high
     - function
     - WL_END is a dominant level reset; set by a handshake (note 12)
     - ``benches/startup.sp``, row ``startup``
     - fixed (run T)
   * - DR-9
     - the bounce budget counted charge, not peak current (LN at ff)
     - binding
     - LN weak fingers on every charge mover; see R3-1 for the crossings
     - ``burst_ln`` at ff, row ``bounce_ln``
     - fixed: 1.90 mV at ff, met at every corner (run BC; design notes 56 and 58); 4.65 mV at
       ff in run W
   * - DR-10
     - the fast budget was a typical figure (ff, with the VDD node's ring)
     - binding
     - budget at ff; crossings as R3-1
     - ``burst_fast`` at ff, row ``bounce_fast``
     - fixed: 4.61 mV at ff, the worst corner (run W)
   * - DR-11
     - the run time missed the 30-minute aim
     - budget
     - one butterfly in burst_fast; 1 us start-up ramp; run times in the README
     - CI's wall time and CPU minutes (README)
     - open: runs AA and AB took 371 and 337 CPU-minutes against 200 (446 in run W)
   * - DR-12
     - delays and edges had no corner (fast access 5.3-6.9 ns at ss)
     - binding
     - edges sized at ff, delays at ss; LN slows only the charge movers (R3-6)
     - rows ``access_fast``, ``access_ln``
     - open: access_fast 7.90 ns at ss (run W), three attempts in note 23; access_ln see R3-6
   * - DR-13
     - the estimator left out crossings and peak currents
     - method
     - the estimator injects crossing currents at the return node, each event as triangles
       with the block's peak and width in slots of 10 ps (model/estimator.py, model/blocks.py)
     - the model bench, row ``model_agreement``; tests/test_estimator.py
     - open: 60 % at tt against 30 % (run Z), three attempts in design note 25
   * - R2-1
     - the LN register was not clocked in the idle cycle meant to settle it
     - function
     - the LN register takes the ungated CLK
     - ``benches/ln_switch.sp``, row ``ln_switch_errors``
     - fixed (run T)
   * - R3-1
     - the crossing budget ignored the island's ring: a net charge shows as about 2 mV per
       fC; run T rang 20-73 mV
     - binding
     - receivers and read data senders at the domain edge (``spice/boundary.spice``); each
       wire's edge set by a poly resistor into a MIM in the sending domain, so both wires of
       a pair share one RC shape; ``rxinv`` receivers with equal nfet and pfet gates
       (note 18)
     - ``benches/crossing.sp`` and ``benches/crossing_ln.sp`` (rows ``crossing_fast`` at most
       1 mV and ``crossing_ln`` at most 0.5 mV), ``benches/crossing_pair.sp``
     - open: see signoff/pending
   * - R3-2
     - fast crossing edges in LN would break ``bounce_ln``
     - binding
     - LN keeps its slow senders; the LN access is won inside the island
     - row ``crossing_ln``
     - open: see signoff/pending
   * - R3-3
     - the Q pairs started one NAND delay apart and were not measured
     - binding
     - Q pairs launched from one node (``spice/qsend.spice``); the crossing benches move all
       16 both ways
     - ``benches/crossing.sp``, ``benches/crossing_ln.sp``
     - built
   * - R3-4
     - a pfet edge matched against an nfet edge holds at one corner only
     - binding
     - the edge shape is set by a linear resistor and MIM, the same for both wires
     - the crossing benches at every corner
     - built; the rows are open
   * - R3-5
     - gear with a 100 ps step cap damps the GHz ring
     - method
     - a fine-step repeat of burst_ln (``make finestep``); CI's settings compared (note 19)
     - notes 19 and 24; reltol 1e-3 in the burst decks, breakpoints over burst_ln's launch rings
     - fixed: the 5 ps repeat read 1.919 mV at tt, CI's settings 1.716 (10.6 % low), the
       breakpoints 1.862 (run X); burst_fast not checked
   * - R3-6
     - LN made every stage weak: access_ln 26.3 ns at ss
     - binding
     - ctrl's matched delay, WLEN, WEP and SAE fast in both speeds; the crossings sharpened by
       the boundary's receivers
     - row ``access_ln``
     - fixed: 17.29 ns at ss, the worst corner (run W)
   * - R3-7
     - full-swing reads left the supply current 1% under its limit
     - binding
     - open: the wordline cannot end at 150 mV of split with this loop (note 2)
     - rows ``supply_current``, ``bitline_split``
     - open: see signoff/pending
   * - R3-8
     - ctrl's matched delay was a bare capacitor
     - method
     - the delay's load is a kit MIM (``XCd1``, 3.2 um x 3.2 um)
     - the netlist; the March at every corner
     - built
   * - R4-1
     - each crossing pair leaves a residual of one sign whichever way it moves: VSS rings -2.1
       to -2.35 and +1.2 to +1.4 mV at ff on every access whose D pairs move
     - binding
     - attempt 1 built: two RC sections on every crossing wire, so that each edge starts
       smoothly (design note 31); next, a receiver whose input charge is odd about mid-swing
     - rows ``crossing_fast``, ``crossing_ln``, ``bounce_ln``, ``bounce_fast``
     - open: crossing_fast 10.77 to 5.37 mV and crossing_ln 8.12 to 4.02 mV at ff (runs AD and
       AI)
   * - R4-2
     - the D registers load on every access, so reads move the D pairs and their distribution
       on VDDL
     - budget
     - a write clock gate from EN and WE clocks the D registers on writes alone (design note 32)
     - bounce rows, ``supply_current``, ``bounce_ln_solid``
     - built: bounce_ln_solid at tt 2.79 to 1.79 mV (runs AF and AI), supply_current 403 to
       382 uA (runs AD and AI), with note 31's edges
   * - R4-3
     - the read's bounce is the rail's own recharge onset: 2.2-2.3 mV about 5 ns after CLK at
       ff in LN
     - binding
     - open: less charge per access and a slower recharge in LN; attempts 1 and 2 (an LN
       rail: Md off and a poly resistor carrying the LN recharge) cut the step at ff from 2.2
       to 1.0 and 1.5 mV and cost the LN access at ss 0.65 and 0.3 ns (design note 40); not
       kept
     - ``bounce_ln`` at ff and ss, the ``tau`` row
     - fixed by R5-1's pole: bounce_ln 4.69 mV at ff (run AD), 3.40 mV (run AK), 1.90 mV and
       met at every corner (run BC); CI's 100 ps cap read the step 7-14 % low (note 45)
   * - R4-4
     - the weak precharge line toggles on every access in the fast speed, about 36 uA of the
       supply current
     - budget
     - PCB_W gated by LN in ctrl, held off in the fast speed (design note 39)
     - rows ``supply_current`` and ``supply_current_margin``
     - built: 382 to 347.5 uA at tt (runs AI, AJ and AK), within the 350 uA row; the 315 uA
       of 10 % margin is open (design note 42)
   * - R4-5
     - the read-charge budget was the wrong lever: 150 mV of split takes about 31 ps, far
       inside the wordline-off loop
     - budget
     - the separate read-charge budget is withdrawn; an access's charge counts through
       supply_current and R4-3
     - ``supply_current`` with 10 % margin
     - withdrawn: ``read_charge`` is off signoff/pending, since a bitline pair swings fully
       within any wordline pulse that the replica loop can time (dv_mv 1.7 V at tt, run AI);
       each read's charge is judged through supply_current and R4-3
   * - R4-6
     - the estimator couples the island to the board only through the deep n-well junction, so
       the estimate rings about 1.5 times high at tt and ff
     - binding
     - the island's own admittance, from an AC run of the idle macro at each corner, beside the
       rail in the estimator's deck (model/island.py, design note 57); the read's events are
       still timed from the block decks, not from the macro's SAE
     - row ``model_agreement``; tests/test_island.py
     - fixed: met at every corner, at most 22.7 % (fs, run BC); without it the D wires' change
       left 31.0 % at ff (run AW)
   * - R4-7
     - the fast access at ss is lost in edge-limited drivers and a read that slows over a
       burst: 7.90 ns
     - binding
     - open: plain fast fingers where no charge crosses the domain edge, the burst's slow-down
       removed, fewer stages before act
     - row ``access_fast``
     - open: 7.88 ns at ss (run AD), 7.66 ns (run AI), 7.63 ns (runs AK and AP)
   * - R4-8
     - the launch rings at the onset of the crossing edges: bounce_ln 6.19 mV at ff and 2.94 mV
       at tt on a solid pattern
     - binding
     - attempt 1 built: edges that start smoothly (two RC sections) and D on writes alone; the
       launch table is in design note 31; the receivers' switching is now as large a part
     - ``crossing``, ``crossing_ln``, ``bounce_ln`` on both patterns
     - open: the launch of all 21 pairs at ff in LN 8.12 to 3.42 mV against 0.8 (run AG); the
       D wires' RC-set edges (note 56) cut the writes' launch in burst_ln at ff from -1.17
       to -0.56 mV (run AV)
   * - R4-9
     - the burst benches judge only patterns whose reads flip every bit: a random sequence read
       right printed no figure
     - method
     - every bit's value checked against the word written, the access timed on the bits that
       move, a burst whose reads move no bit fails; a solid-pattern LN burst (design note 34)
     - tests/test_burst_post.py (reads that keep some bits); rows ``bounce_ln_solid`` and
       ``burst_ln_solid_errors`` at tt and ff
     - fixed: the same figures as before on run AE's outputs; bounce_ln_solid met at tt and
       ff, 1.34 and 1.81 mV (run BC)
   * - R5-1
     - the rail is one pole between the load and the package, so the package current steps
       with VDDL: each read lifts VSS 2.1-2.5 mV at ff in LN
     - binding
     - Cm, 18 MIM units (32.4 pF) on Md's drain, drawn beside Cd (design note 47); a MOS
       capacitor under Cd was dropped, since its noise in the macro was device bypass (note 46)
     - ``bounce_ln`` at every corner, the rail's part read from the waveform (note 47), ``tau``,
       ``model_rail_tau``, ``startup``, ``supply_current``; DRC and LVS of rsb_rail
     - built: the reads' step is gone; the rail's part at ff is 0.45-0.70 mV against 0.5 (run
       AL); bounce_ln is now set by the crossings (note 48)
   * - R5-2
     - the LN bursts' comb covered the input launch only, so the Q crossing was integrated at
       the 100 ps cap
     - method
     - breakpoints every 20 ps over every event of each measured access at each corner a bench
       runs: the model's burst at ss, sf and fs; the events of tt and ff in burst_ln_solid (tt
       and ff), the model's burst at tt and ff, and burst_ln, whose whole comb does not fit CI's
       time (design notes 49 and 51)
     - the bounce rows; the check against a 5 ps step at ff and ss in notes 49 and 51
     - open: the comb is within 1.5 % of the 5 ps step at ff and 0.3 % at ss (runs AL and AO;
       CI passes with it in run AP);
       burst_ln's Q crossing at ss, sf and fs is still at the 100 ps cap; three cheaper
       integrations did not hold at ss (note 51)
   * - R5-3
     - the datasheet gave the limits as the access time
     - method
     - the timing table's access lines are generated from the run, with the worst corner and
       "unmet" where a row misses (scripts/datasheet.py)
     - tests/test_datasheet.py; doc/datasheet.md against the run
     - built
   * - R5-4
     - CI's CPU time does not fit a 2-core machine
     - budget
     - open: every new fine step is to be paid for elsewhere
     - CI's closing line; ``ci_cpu_minutes`` in signoff/pending
     - open
   * - R5-5
     - with the pole, startup at ss lost the read after the write
     - method
     - the cause was the bench's 1 ns step cap across ctrl's set and used latches (design note
       50): breakpoints every 20 ps over each access of startup; the circuit is unchanged
     - ``startup`` at every corner; ``write_read`` (a write and a read of the same word, fast,
       at ss and sf)
     - fixed: write_read errors 0 at ss and sf (run AL)
   * - F-1
     - with VDDD and VSSD packaged, VSS followed the domain: 16.2 mV in LN at tt
     - binding
     - 100.8 pF stacked MIM from VDDD to VSSD in the interface; the bench's sources on the
       chip-side VSSD (design note 52); the estimator's network packages the domain (note 54)
     - ``burst_ln``, ``burst_fast``, every whole-macro bench through the harness; ``model``
     - fixed: bounce_ln met at every corner, 1.90 mV at ff, with the D wires' edges set by
       their RC (run BC, design note 56); model_agreement met at every corner (run BC)
   * - F-2
     - supply current counted VDD alone; with VDDD it was 493.9 uA at tt
     - binding
     - burst_fast prints i_supply_ua (note 53); the D wires' RC-set edges saved 17.7 uA (note
       56)
     - ``burst_fast``, row ``supply_current``
     - open: 481.4 uA at tt (run BC)
   * - F-3
     - the documents left out burst_fast's coarse step, the failing setup at sf and Q's load
     - method
     - stated in the README's results and pin table and the datasheet's Timing section
     - README and doc/datasheet.md
     - fixed
   * - F-4
     - fast writes at 1.98 V, -40 C: D trailed the wordline; with the interface's kit cells
       extracted, 1-to-0 writes were lost
     - function
     - write data replica (note 58)
     - ``write_cold``, rows ``write_lead_cold``, ``write_lead``
     - fixed: least 1.05 ns (burst_fast, ff, run BC)
