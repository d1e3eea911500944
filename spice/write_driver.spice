* write_driver: pulls the bitline of the written value's complement side to VSS during WEP.
* D = 0 (D_C = 1): BL low; D = 1 (D_T = 1): BLB low. The other side floats at its precharge.
* D_T and D_C are a crossed pair from the interface: their gates (0.55 x 0.15, about 1 fF)
* are the matched minimum receivers. The discharge current loops BL -> VSS on chip, so these
* edges put no current through VDDL; the write's VDDL charge is the precharge that follows.
* Stack strength: writes a cell at sf, 1.62 V, -40 C within the wordline pulse.
.subckt write_driver BL BLB D_T D_C WEP VSS
XNd0 BL D_C n0 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.0743 pd=1.68 ps=0.82
XNw0 n0 WEP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.135 as=0.29 pd=1.27 ps=2.58
XNd1 BLB D_T n1 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.0743 pd=1.68 ps=0.82
XNw1 n1 WEP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.135 as=0.29 pd=1.27 ps=2.58
.ends write_driver
