* sa_offset_outside: the sa_offset bench with a planted offset of +100 mV, outside the search
* range of +-60 mV. Both ends then decide the same way, so the bench must print an Error line,
* no offset_mv, and exit with a non-zero code.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../benches/sa_offset.sp
.param vplant=0.1
.end
