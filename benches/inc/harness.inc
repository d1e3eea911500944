* harness: Cowslip (instance xdut) on its board supplies, for the whole-macro benches.
* VDD and VSS, the macro's own rail and return, reach the board only through the package
* (1.2 ohm, 1.5 nH each), and nothing else sits on their chip side. The chip-side return node
* VSS is where bounce is read, raw. VDDD and VSSD, the controller's domain, are the chip's
* digital supply: they sit on VDIG and ground, as the kit cells that drive the pins do (the
* digital grid and its decoupling are the chip's, not the macro's). A bare package on them
* made their own bounce, from the ungated clock's edges, couple into VSS through the crossing
* wires and the deep n-well (design note 9).
* The deck supplies the board sources Vbvdd (node bvdd) and Vbvdig (node VDIG), .param vdd
* and vdig (signoff's corner), the start state, the stimulus and the analysis.
.include package.inc
Xpv bvdd VDD package
Xpg 0 VSS package
Xdut VDD VSS VDIG 0 CLK EN WE LN A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 cowslip
