# Design review findings and what shows them fixed

One line per finding of the plan's design review (DR-1 to DR-13) and of the second review of the
plan (R2-1). State: **fixed** (the named test or run shows it), **built** (the fix is in the
circuit or bench; the run that shows it is named, with its last result), or **open** (with the
part of the work that will show it).

| ID | finding | the test or run that shows it | state |
|---|---|---|---|
| DR-1 | The replica wordline skipped the decoder | spice/row_decoder.spice drives RWL from the dummy row 17 (same nand3_m, lndrv and load); benches/bl_diff.sp holds decoder, dummy row and a real row and prints dv_mv and dv_ln_mv; project row bitline_split_ln | fixed: split >= 1579 mV fast and >= 1485 mV LN at every corner (whole-corner run, schematic); the split is the whole swing (design note 2) |
| DR-2 | Crossings slowed on the wrong side, charge under-counted | every crossing is a T/C pair launched by lndrv senders (spice/lndrv.spice; edges at ff: 0.22-0.29 ns fast, 1.1-1.3 ns LN, 20-80 %, into 25 fF) into matched minimum receivers; the burst benches print idle_bounce_mv from an idle cycle in which all of A and D move | open: the idle cycle's bounce is 0.01-0.05 mV (burst_ln, whole-corner run, schematic), but the pairs' senders start from Q and Q_N one inverter apart, so data launches leave tens of mV (design note 11) |
| DR-3 | Interface nfet bodies hid the substrate | spice/interface.spice: nfet bodies and kit cells' VNB on VSSD, with the kit's pw2dn and ps2dn diodes (the latter from VSS) | built |
| DR-4 | A plain clock gate made stray and runt accesses | interface: kit latch clock gate (dlclkp_1) ahead of the registers; benches launch inputs 0.3 ns after CLK rises; burst_post.py checks one wordline pulse per enabled edge on the addressed row and none elsewhere; march_post.py the same over the March; the March's idle cycle shows "write 0 to word 0" on the pins | built |
| DR-5 | In LN the crossed clock raced the crossed data | inputs registered on VDDD and the registered levels cross; ctrl receives the clock pair in a cross-coupled receiver and waits two replica crossings before its one-shot; burst_ln at ss | open: burst_ln at ss runs in CI at every corner |
| DR-6 | Burst figures printed on wrong data; Q overwritten by writes | burst_post.py prints bounce, access and current only when errors = 0 and exits 1 otherwise; Q is preset to the inverse of the first burst read; Q is checked across the writes; SAE fires on reads only (sae_drv gates it with RD); tests/test_burst_post.py | fixed (tests); rows burst_fast_errors and burst_ln_errors |
| DR-7 | The offset search could drift or stick to an end | benches/sa_offset.sp: binary search with alter on one source, ends must decide opposite ways, repeat must agree; tests/test_sa_offset.py with planted +10 mV and -10 mV offsets | see tests |
| DR-8 | No defined start state | ctrl's latch is reset-dominant on WL_END (RBL low); benches/startup.sp forces ctrl active by .ic under a 1 us supply ramp and checks ctrl idle at the ramp's end; every whole-macro bench starts from benches/inc/preset.inc and checks the idle state | open: startup passes at ff, fs and sf and loses its second access at tt and ss (design note 12) |
| DR-9 | The bounce budget counted charge, not peak current | every burst driver has an LN weak finger (lndrv; precharge weak finger; SA reset weak finger); burst_ln at ff | open: burst_ln at ff is over 2 mV, set by the crossing skew (design note 11); the SA evaluation current is over the LN peak budget (signoff/pending: sa_eval_current) |
| DR-10 | The fast budget was a typical figure | burst_fast at ff | open: see the README's results and design note 11 |
| DR-11 | The run-time budget missed the 30-minute aim | burst_fast finds the rail's minimum and runs the butterfly (no separate SNM run); startup ramp 1 us; bench run times in the README; design note 8 | open: a whole-corner run takes about an hour at 6 simulations at once (README's run-time table); the butterfly's dc sweep re-solves the whole macro at each of its 400 points |
| DR-12 | Delays and edges had no corner | lndrv edges sized at ff (above); access rows at ss in CI | open: the LN access at ss is over 18 ns (README's results) |
| DR-13 | The estimator left out crossings and peak currents | the model and estimator are not built | open: the model and estimator |
| R2-1 | The LN register was not clocked in the idle cycle meant to settle it | spice/interface.spice clocks the LN register from the ungated CLK; a whole-macro run that switches fast to LN and back, with a write and read after each switch | built; the switching run is not built yet (signoff/pending: ln_switch) |
