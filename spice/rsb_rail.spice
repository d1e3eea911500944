* rsb_rail: the reduced-supply-bounce local rail of Cowslip.
* VDD -> Md (header) -> Rd (poly) -> VDDL, with the reservoir Cd from VDDL to VSS, the macro's
* local ground and the substrate. Each access draws its charge from Cd on chip; the package
* carries only the recharge through Md and Rd, smoothed by tau = (Ron + Rd) * Cd.
* Targets (architecture budgets): Cd about 30 pF (>= 10x the 2 pC write charge at 1.8 V, so
* droop <= 70 mV); tau about 4.5 ns at tt and >= 3.5 ns at ff; DC drop <= 50 mV at the fast
* speed's mean current (about 200 uA).
.subckt rsb_rail VDD VDDL VSS
* Md: pfet header, gate on VSS (always on; later the retention switch). 16 fingers of 5 um,
* L = 0.15: Ron about 45 ohm at tt, a small share of tau that moves with the corner.
* Diffusion 0.29 um deep on each side of a finger (unshared ends, counted as drawn apart).
XMd VDDM VSS VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=16
* Rd: res_high_po, 5.73 um wide, 0.6 um long: head about 60 ohm + body about 48 ohm = 108 ohm.
* Wide so that its current density stays far below the kit's limit and its value is set by
* sheet resistance, not by width variation. Its body capacitance goes to the substrate (VSS).
XRd VDDM VDDL VSS sky130_fd_pr__res_high_po w=5.73 l=0.6
* Cd: cap_mim_m3_1, 17 units of 30 um x 30 um at 2 fF/um2 = 30.6 pF. Top plate (c0) on VDDL,
* bottom plate (c1) strapped to VSS beside the loads, so the burst current loops on chip.
XCd VDDL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=17
.ends rsb_rail
