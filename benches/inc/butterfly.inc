* butterfly.inc: the read butterfly of the bit cell, for its read static noise margin (SNM).
* A plain netlist fragment for a deck to .include. bitcell_half is the array's own half cell, in
* spice/bitcell.spice, so the butterfly measures the array's devices: a deck that instantiates
* bitcell (through the array) gets that file from signoff with the cell; a deck with no bitcell
* .includes ../spice/bitcell.spice itself, as benches/butterfly.sp does (signoff then keeps
* bitcell_half from it and drops its copy of bitcell).
*
* Two bitcell_half instances on their own supply source vbf (node bf_vdd), apart from the macro:
* WL and BL held at that supply (the read condition: access on, bitline precharged to the
* rail), each half open-loop, both inputs swept from one source vbf_in (node bf_in):
*   half 0: input bf_in, output bf_q  (the Q side);  half 1: input bf_in, output bf_qb.
* Their VSS is ground 0, so the sweep draws nothing through the macro's package network. In a
* transient these cells sit at a fixed DC point on their own source and load nothing else.
*
* The lines that a deck's .control must contain, after the main transient (`run` or `tran`);
* only the meas line changes with the deck (the node of the local rail and the window of the
* write burst):
*
*   meas tran bf_vmin min v(xdut.vddl) from=100n to=180n
*   let bf_step = 0.9999*bf_vmin/400
*   set bf_v = "$&bf_vmin"
*   set bf_dv = "$&bf_step"
*   alter vbf dc = $bf_v
*   alter vbvdd dc = 0          (a deck with the macro: each of its supply sources to 0)
*   dc vbf_in 0 $bf_v $bf_dv
*   set wr_singlescale
*   set wr_vecnames
*   wrdata butterfly.txt v(bf_q) v(bf_qb) v(bf_vdd)
*   echo "snm_vdd = $bf_v"
*
* Why each line:
* - The measured minimum is a vector of the transient's plot, and a vector is not seen once the
*   dc sweep makes a new plot; `set bf_v = "$&bf_vmin"` copies its value into a variable,
*   which every later line reads as $bf_v. (`alter vbf dc = bf_vmin` also takes the vector,
*   but the dc line's limits must be numbers, hence the variable.)
* - The step is a hair under the supply over 400, so the sweep's last point falls 0.01 % short
*   of the supply and is never dropped: $bf_v and $bf_dv hold six digits, and where the step
*   rounded up, its last multiple passed the stop and ngspice left that point out (burst_fast's
*   50 steps at tt ended 2 % short, and snm.py refused the sweep). burst_fast takes 50 points:
*   there each point re-solves the whole macro (on the real tt butterfly 100 points gave
*   393.63 mV against 393.72 from 400).
* - wrdata writes butterfly.txt in the run's own folder, with a first line of vector names
*   (wr_vecnames) and one sweep column (wr_singlescale): v-sweep v(bf_q) v(bf_qb) v(bf_vdd).
*   The last column is the supply of the sweep; benches/snm.py reads it and checks that the
*   sweep runs from 0 to it, and prints snm_mv, snm_lobe0_mv, snm_lobe1_mv, snm_vdd and
*   snm_crossings.
* - If the meas finds nothing, the run is void: signoff voids a run whose failed measure other
*   lines use, and a window outside the run gives 0, which makes the dc line an error (a sweep
*   from 0 to 0; checked in ngspice-45).
* - The dc sweep solves the whole deck at each point: the macro's own nodes take their DC
*   operating point at the sources' values at time 0, so that point must converge. These two
*   halves share no node with the macro, so a deck with the macro sets the macro's supplies to 0
*   before the sweep: its nodes then solve near 0 V. burst_fast at ss took 7 min so in run T,
*   against 26 min with the macro powered in run S (schematic, six simulations at once).
* Checked in ngspice-45 with benches/butterfly.sp, which runs these lines (it has no macro, so
* not the alter of its supplies), and with burst_fast, which runs them all.

vbf bf_vdd 0 {vdd}
vbf_in bf_in 0 0
* half 0: BL = WL = VDDL = bf_vdd, IN = bf_in, OUT = bf_q
xbf0 bf_vdd bf_vdd bf_in bf_q bf_vdd 0 bitcell_half
* half 1: the other half of the same cell, the same input
xbf1 bf_vdd bf_vdd bf_in bf_qb bf_vdd 0 bitcell_half
