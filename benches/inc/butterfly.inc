* butterfly.inc: the bit cell's read butterfly, for its read static noise margin (SNM)
* Two bitcell_half instances (the array's own half cell) on their own supply vbf, WL and BL held
* at that supply, each half open-loop, both inputs swept from vbf_in: half 0 drives bf_q, half 1
* bf_qb. benches/butterfly.sp includes it with spice/bitcell.spice. burst_fast sources it as a
* circuit of its own (benches/butterfly_circuit.py) after its transient, because a dc sweep
* re-solves every node of the deck at each point.
*
* The .control lines after the transient that sets the rail's minimum bf_vmin:
*   let bf_step = 0.9999*bf_vmin/400
*   set bf_v = "$&bf_vmin"
*   set bf_dv = "$&bf_step"
*   alter vbf dc = $bf_v
*   dc vbf_in 0 $bf_v $bf_dv
*   wrdata butterfly.txt v(bf_q) v(bf_qb) v(bf_vdd)   (wr_singlescale and wr_vecnames set)
* The measured minimum is a vector of the transient's plot, gone once the sweep makes a new plot,
* so its value is copied into a variable; the dc line needs numbers. The step is a hair under
* the supply over 400, so that rounding never drops the sweep's last point (benches/snm.py
* refuses a sweep that stops short of the supply).

vbf bf_vdd 0 {vdd}
vbf_in bf_in 0 0
* half 0: BL = WL = VDDL = bf_vdd, IN = bf_in, OUT = bf_q
xbf0 bf_vdd bf_vdd bf_in bf_q bf_vdd 0 bitcell_half
* half 1: the other half of the same cell, the same input
xbf1 bf_vdd bf_vdd bf_in bf_qb bf_vdd 0 bitcell_half
