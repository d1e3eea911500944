* burst_ln_solid: Cowslip whole macro, low-noise speed (25 MHz, LN = 1), on a solid pattern.
* Starts in LN (inc/preset_ln.inc); after 60 ns of idle: word 0 written FFFF and word 1 0000, so
* all 16 D pairs move together, then both read, each read flipping all 16 Q bits. burst_post.py
* checks it as burst_ln, and prints bounce_mv only when errors = 0.
* The schedule is benches/inc/stim_burst_ln_solid.json (benches/gen_stim.py).
.include ../spice/array.spice
.include ../spice/cowslip.spice
.include inc/harness.inc
.include inc/preset_ln.inc
.include inc/stim_burst_ln_solid.inc
.include inc/burst_ln_run.inc
.tran 10p 240n 0 100p
.end
