* rsb_rail_tau: the local rail's recharge time constant, droop and DC drop, through the package
.include inc/package.inc
.param vdd=1.8
Vboard bvdd 0 {vdd}
Xpv bvdd VDD package
Xpg 0 VSS package
Xrail VDD VDDL VSS rsb_rail

* load on VDDL
* It holds 350 uA until 10 ns (the DC drop) and is then idle. From 40 ns it draws four writes
* of 2 pC each (2 mA for 1 ns), one every 10 ns as at the fast speed.
Iload VDDL VSS PWL(0 350u 10n 350u 10.1n 0
+ 40n 0 40.1n 2m 41n 2m 41.1n 0
+ 50n 0 50.1n 2m 51n 2m 51.1n 0
+ 60n 0 60.1n 2m 61n 2m 61.1n 0
+ 70n 0 70.1n 2m 71n 2m 71.1n 0)

.tran 10p 90n 0 20p

* DC drop
.meas tran dc_drop_mv find par('(v(VDD)-v(VDDL))*1e3') at=9n

* droop under the burst
.meas tran v_rest find par('v(VDDL)-v(VSS)') at=39.5n
.meas tran v_low min par('v(VDDL)-v(VSS)') from=40n to=80n
.meas tran droop_mv param='(v_rest-v_low)*1e3'

* recharge
* After the last write the voltage across Md and Rd decays as exp(-t/tau). The samples start
* 2 ns after it, once the island's ring has died out, and lie 8 ns apart.
.meas tran x_start find par('v(VDD)-v(VDDL)') at=73n
.meas tran x_end find par('v(VDD)-v(VDDL)') at=81n
.meas tran tau_ns param='8/ln(x_start/x_end)'
.end
