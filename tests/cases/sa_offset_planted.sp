* sa_offset_planted: the sa_offset bench with a planted offset of +10 mV
* The bench itself (circuit and search) with typical models and no mismatch, so the sense
* amplifier is symmetric; BLB is raised by 10 mV in series with its source, so the decision
* must turn at V(BL)-V(BLB) = +10 mV and the search must print offset_mv within 1 mV of 10.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../benches/sa_offset.sp
.param vplant=0.01
.end
