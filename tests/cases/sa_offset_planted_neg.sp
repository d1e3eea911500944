* sa_offset_planted_neg: the sa_offset bench with a planted offset of -10 mV
* As sa_offset_planted.sp with the other sign (BLB lowered by 10 mV): the search must print
* offset_mv within 1 mV of -10, which a swapped sign in the bench would fail.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../benches/sa_offset.sp
.param vplant=-0.01
.end
