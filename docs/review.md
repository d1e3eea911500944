# Design review findings and what shows them fixed

One line per finding of the plan's design review (DR-1 to DR-13) and of the second review of the
plan (R2-1). State: **fixed** (the named test or run shows it), **built** (the fix is in the
circuit or bench; the run that shows it is named, with its last result), or **open** (with the
part of the work that will show it).

| ID | finding | the test or run that shows it | state |
|---|---|---|---|
| DR-1 | The replica wordline skipped the decoder | spice/row_decoder.spice drives RWL from the dummy row 17 (same nand3_m, lndrv and load); benches/bl_diff.sp holds decoder, dummy row and a real row and prints dv_mv and dv_ln_mv; project row bitline_split_ln | fixed: split >= 1476 mV fast and >= 1410 mV LN at every corner (run T, schematic); the split is the whole swing (design note 2) |
| DR-2 | Crossings slowed on the wrong side, charge under-counted | every crossing is a T/C pair launched by lndrv senders (spice/lndrv.spice; edges at ff: 0.22-0.29 ns fast, 1.1-1.3 ns LN, 20-80 %, into 25 fF) into matched minimum receivers, each pair from one node through matched stages (spice/tgdly.spice); benches/crossing.sp measures the net charge a launch puts into the core domain; the burst benches print idle_bounce_mv from an idle cycle in which all of A and D move | open: idle bounce 0.002-0.11 mV (run T), but a launch still puts 55 fC fast and 26 fC LN into the core domain at tt against the plan's 20 fC, and more at ff (design note 11) |
| DR-3 | Interface nfet bodies hid the substrate | spice/interface.spice: nfet bodies and kit cells' VNB on VSSD, with the kit's pw2dn and ps2dn diodes (the latter from VSS) | built |
| DR-4 | A plain clock gate made stray and runt accesses | interface: kit latch clock gate (dlclkp_1) ahead of the registers, every input through a kit delay cell so that its hold about CLK is negative (design note 16); benches launch inputs a few tenths of a ns after CLK rises; burst_post.py checks one wordline pulse per enabled edge on the addressed row and none elsewhere; march_post.py the same over the March; the March's idle cycle shows "write 0 to word 0" on the pins | fixed: one wordline pulse per enabled edge in burst_fast, burst_ln and the March at every corner (run T, schematic) |
| DR-5 | In LN the crossed clock raced the crossed data | inputs registered on VDDD and the registered levels cross; ctrl receives the clock pair in a cross-coupled receiver and waits one replica crossing (the address's own lndrv and wire) before its request; burst_ln and ln_switch at every corner they run | fixed: burst_ln has 0 errors at every corner and ln_switch at tt, ss and ff (run T); the earlier fs failure was a write, not a race (design note 15) |
| DR-6 | Burst figures printed on wrong data; Q overwritten by writes | burst_post.py prints bounce, access and current only when errors = 0 and exits 1 otherwise; Q is preset to the inverse of the first burst read; Q is checked across the writes; SAE fires on reads only (sae_drv gates it with RD); tests/test_burst_post.py | fixed (tests); rows burst_fast_errors and burst_ln_errors |
| DR-7 | The offset search could drift or stick to an end | benches/sa_offset.sp: binary search with alter on one source, ends must decide opposite ways, repeat must agree; tests/test_sa_offset.py with planted +10 mV and -10 mV offsets | see tests |
| DR-8 | No defined start state | ctrl's latch is reset-dominant on WL_END (RBL low) and set by a handshake (design note 12); benches/startup.sp forces ctrl active by .ic under a 1 us supply ramp and checks ctrl idle at the ramp's end; every whole-macro bench starts from benches/inc/preset.inc and checks the idle state | fixed: startup passes at every corner (run T) |
| DR-9 | The bounce budget counted charge, not peak current | every burst driver has an LN weak finger (lndrv; precharge weak finger; SA reset weak finger); burst_ln at ff | open: burst_ln at ff is 73.1 mV against 2 mV (run T), set by the crossings (design note 11); the SA evaluation current is over the LN peak budget (signoff/pending: sa_eval_current) |
| DR-10 | The fast budget was a typical figure | burst_fast at ff | open: see the README's results and design note 11 |
| DR-11 | The run-time budget missed the 30-minute aim | burst_fast finds the rail's minimum and runs the butterfly (no separate SNM run), its sweep cut to 51 points; startup ramp 1 us; bench run times in the README; design note 8 | open: a whole-corner run takes 42 minutes at 6 simulations at once (run T; 58.6 in run S, before burst_fast's butterfly ran with the macro unpowered) |
| DR-12 | Delays and edges had no corner | lndrv edges sized at ff (above); access rows at ss in CI | open: the fast access is 7.32 ns at ss and 6.55 at sf, the LN access 26.3 ns at ss, 24.8 at sf and 18.4 at fs (run T) |
| DR-13 | The estimator left out crossings and peak currents | the model and estimator are not built | open: the model and estimator |
| R2-1 | The LN register was not clocked in the idle cycle meant to settle it | spice/interface.spice clocks the LN register from the ungated CLK; benches/ln_switch.sp switches fast to LN and back in idle cycles with a write and reads after each switch (row ln_switch_errors); entered in doc/design_review.rst | fixed: 0 errors at tt, ss and ff (run T) |
