* burst_ln: Cowslip whole macro, low-noise speed (25 MHz, LN = 1).
* The macro starts in LN (inc/preset_ln.inc). After 60 ns of idle (benches/burst_post.py checks
* that ctrl is idle and every data latch and Q pin sits near a rail): write word 5; an idle
* cycle in which A and D move (idle_bounce_mv); read word 5, which presets Q to the inverse of
* word 0; four checkerboard writes (words 0-3: 5555, AAAA, 5555, AAAA) and four reads, each
* flipping every Q bit. burst_post.py checks every read, Q held across the writes and one
* wordline pulse per enabled edge; it prints errors, and bounce_mv, t_access_ns, i_vdd_ua and
* idle_bounce_mv only when errors = 0.
* The schedule is benches/inc/stim_burst_ln.json (benches/gen_stim.py).
.include ../spice/array.spice
.include ../spice/cowslip.spice
.include inc/harness.inc
.include inc/preset_ln.inc
.include inc/stim_burst_ln.inc
.include inc/burst_ln_run.inc
.tran 10p 520n 0 100p
.end
