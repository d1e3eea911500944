* rsb_rail: the reduced-supply-bounce local rail of Cowslip (drawn by layout/rsb_rail.py)
.subckt rsb_rail VDD VDDL VSS
* Md header
* The gate is on VSS, so Md is always on until it becomes the retention switch. The 16 fingers
* share their diffusion as drawn, so the areas and perimeters are averages over the fingers.
XMd VDDM VSS VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=0.825 as=0.916 pd=5.33 ps=5.99 m=16
* Cm, the second pole
* The package current follows VDDL through (Md || Rd) * Cm, not at once: without it each fast
* step of VDDL (SAE, a write's start) reached the VDD pin as a current step.
XCm VDDM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=18
* Rd
XRd VDDM VDDL VSS sky130_fd_pr__res_high_po w=5.73 l=0.6
* Cd reservoir
* The bottom plate is the macro's local ground (VSS), not a separate return, so that each
* access's current loops through Cd on chip and the package carries only the recharge.
XCd VDDL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=17
.ends rsb_rail
