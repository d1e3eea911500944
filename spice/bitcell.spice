* bitcell: the 6T static memory cell of Cowslip, under logic rules (1.8 V kit devices).
* Two cross-coupled halves. Half 0 drives Q from QB and passes Q to BL; half 1 drives QB from Q
* and passes QB to BLB. The butterfly include instantiates the same half, so the read static
* noise margin is measured on the very devices of the array.
*
* Sizes (W/L in um) and their reasons (figures from ngspice runs of this file, schematic):
*   PD 0.84/0.15  pull-down; PD/PA = 2 (cell ratio) holds the read-disturbed low node at
*                 0.13 V at fs, 105 C on a 1.54 V rail: read SNM 399 mV there (tt, 1.72 V:
*                 394 mV; sf, -40 C, 1.54 V: 305 mV, the lowest), against 180 mV designed and
*                 120 mV required; the margin is for the mismatch of minimum devices.
*   PA 0.42/0.15  pass gate; the kit's minimum width and length: smallest bitline load (about
*                 0.21 fF a cell, junction and overlap) and area. It sets the read current:
*                 144 uA at tt, 1.8 V; 99 uA at ss, -40 C, 1.62 V.
*   PU 0.42/0.20  pull-up; longer than PA so that PA, through a pulled-down bitline, overpowers
*                 it at sf, -40 C, where the pfet is strongest against the nfet: with WL high
*                 the cell flips once the bitline falls below 0.70 V on a 1.62 V rail (write
*                 trip), and a write through a 1 um driver onto 40 fF crosses Q and QB 59 ps
*                 after the wordline's mid-point. The extra 0.05 um of length costs 9 mV of
*                 read SNM at fs against a minimum-length PU.

* Junction areas from a logic-rule drawing: each contacted diffusion is 0.29 um long (contact
* 0.17 um plus its spacing to poly on both sides). The nfet strip runs VSS contact, PD, storage
* contact, PA, bitline contact; the pfet strip runs VDDL contact, PU, storage contact.
*   - storage contact (OUT) between PD and PA: shared by the two devices; each takes its own
*     width's half: area W*0.145, perimeter W+0.29.
*   - VSS contact of PD, VDDL contact of PU and the bitline contact of PA: each shared with the
*     mirrored neighbour cell of the column, so each cell takes half: area W*0.145, perimeter
*     W+0.29.
*   - PU's contact to OUT: its own, unshared: area W*0.29, perimeter 2*(W+0.29).
* Bodies: nfets on VSS, pfets on VDDL (the n-well is tied to the local rail).
* Every transistor is its own instance (no m=), and every cell is its own instance in the array,
* so each device gets its own mismatch draw.

* bitcell_half: OUT is the storage node driven by the inverter (PU, PD) whose input is IN; PA
* connects OUT to BL while WL is high.
.subckt bitcell_half BL WL IN OUT VDDL VSS
* PU: weaker than PA for writes (longer L); VDDL contact shared with the neighbour cell.
XPU OUT IN VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
* PD: cell ratio 2 against PA for read stability; OUT contact shared with PA, VSS contact
* shared with the neighbour cell.
XPD OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
* PA: minimum device; bitline contact shared with the neighbour cell, OUT contact with PD.
XPA BL WL OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
.ends bitcell_half

.subckt bitcell BL BLB WL VDDL VSS
* half 0: Q from QB, onto BL
X0 BL WL QB Q VDDL VSS bitcell_half
* half 1: QB from Q, onto BLB
X1 BLB WL Q QB VDDL VSS bitcell_half
.ends bitcell
