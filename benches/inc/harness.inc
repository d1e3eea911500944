* harness: Cowslip (instance xdut) on its board supplies, for the whole-macro benches.
* Every supply pin reaches the board only through the package (1.2 ohm, 1.5 nH each): VDD and
* VSS, the macro's own rail and return, and VDDD and VSSD, the controller's domain. The kit cells
* that drive the pins and load Q sit on the chip-side VDDD and VSSD, as the controller would.
* The chip-side return node VSS is where bounce is read, raw.
* Vsddd, a 0 V source at the macro's own VDDD pin, reads the interface's current without the
* current of the pin drivers and Q loads.
* The deck supplies the board sources Vbvdd (node bvdd) and Vbvdig (node VDIG), .param vdd
* and vdig (signoff's corner), the start state, the stimulus and the analysis.
.include package.inc
Xpv bvdd VDD package
Xpg 0 VSS package
Xpdv VDIG VDDD package
Xpdg 0 VSSD package
Vsddd VDDD VDDD_pin 0
Xdut VDD VSS VDDD_pin VSSD CLK EN WE LN A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 cowslip
