* package: the board reaches each of the macro's supply pins through 1.2 ohm and 1.5 nH
* (bond wire, package pin and board trace), as the specification sets. Nothing else sits on the chip
* side of VDD and VSS: the chip-side node is the macro's pin.
.subckt package BOARD CHIP
Rpkg BOARD mid 1.2
Lpkg mid CHIP 1.5n
.ends package
