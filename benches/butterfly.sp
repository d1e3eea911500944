* butterfly: read static noise margin of the bit cell at each corner, standalone
* The cell's two halves (benches/inc/butterfly.inc) are swept open-loop on the read condition
* at the corner's supply less a fixed rail drop of 0.08 V. The drop is a stand-in for the local
* rail's minimum during a write burst (droop plus DC drop of the rail), which the whole-macro
* burst bench measures in its own transient instead. Here a short transient of a stand-in
* rail source vrail, dipping by that drop, gives the minimum, so that this deck runs the very
* .control lines that a whole-macro deck runs: meas, alter, dc, wrdata. benches/snm.py then
* reads butterfly.txt and prints snm_mv. Temperature and models are the corner's.
.include ../spice/bitcell.spice
.include inc/butterfly.inc

.param rail_drop = 0.08
* stand-in for the local rail: the supply, a 1 ns dip by rail_drop, and back
vrail rail 0 pwl(0 {vdd} 1n {vdd} 2n {vdd-rail_drop} 3n {vdd})

.tran 10p 4n

.control
set num_threads=1
run
meas tran bf_vmin min v(rail)
let bf_step = 0.9999*bf_vmin/400
set bf_v = "$&bf_vmin"
set bf_dv = "$&bf_step"
alter vbf dc = $bf_v
dc vbf_in 0 $bf_v $bf_dv
set wr_singlescale
set wr_vecnames
wrdata butterfly.txt v(bf_q) v(bf_qb) v(bf_vdd)
echo "snm_vdd = $bf_v"
.endc
.end
