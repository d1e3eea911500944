* sa_offset: input offset of one sense_amp, by a binary search on its differential input
*
* One sense amplifier with the loads it sees in the macro: SO and SOB each drive one input of
* a NAND2 (the data-out latch) and ~3 fF of wire; BL and BLB are ~35 fF bitlines, held from
* sources through a high resistance (the precharge is off at sense time and the cell is a
* current source, so a bitline floats while the amplifier decides, and kickback lands on it);
* SAE rises through an inverter of kit devices with the fast speed's ~100 ps edge.
*
* The search runs in the control block on one mismatch draw for the whole run; only the input
* sources are altered. Both ends of +-60 mV must decide the right way (BL high -> SO high, BL
* low -> SOB high), ten halvings take the interval below 0.2 mV, and both ends of the final
* interval are decided again and must agree with their first decisions. The figure is the
* differential input V(BL)-V(BLB) at which the decision turns, in mV, signed:
*   offset_mv = (lo + hi) / 2
* Any failed check prints an Error line and no figure, and ngspice exits with code 1.

* signoff supplies the models and the listed cells (it drops this copy of sense_amp); the test
* decks tests/cases/sa_offset_*.sp load the kit's models and include this deck as it is.
.include ../spice/sense_amp.spice

* vdd: the local rail VDDL (signoff sets it per corner). vcm_drop: the input common mode sits
* half a 100 mV split below the precharge level. vplant: an offset planted in series with BLB
* for the test decks (BLB raised by vplant, so the decision turns at V(BL)-V(BLB) = +vplant);
* 0 here.
.param vdd=1.8
.param vcm_drop=0.05
.param vplant=0
.option noinit

Vddl vddl 0 dc {vdd}
* LN = 0: fast speed (LN only sets the reset strength)
Vln ln 0 dc 0

* Differential input: BL = cm + vd/2, BLB = cm - vd/2; the control block alters Vdp and Vdn.
Vcm cm 0 dc {vdd-vcm_drop}
Vdp blx cm dc 0
Vdn cm blbx dc 0
Vplant blby blbx dc {vplant}
* Bitlines: 35 fF (16 cells' drains and the column wire); 20 kOhm to the source, so that
* tau = 0.7 ns, long against the decision (~0.15 ns): the bitline floats while the SA decides.
Rbl blx bl 20k
Rblb blby blb 20k
Cbl bl 0 35f
Cblb blb 0 35f

* SAE: a real edge. The PWL input falls in 50 ps at 0.1 ns; the inverter of kit devices gives
* SAE a ~100 ps rise into the tail gate and 3 fF of wire.
Vsaeb saeb 0 pwl(0 {vdd} 0.1n {vdd} 0.15n 0)
XPsae sae saeb vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNsae sae saeb 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Csae sae 0 3f

Xsa bl blb sae ln so sob vddl 0 sense_amp

* Output loads: ~3 fF of wire and one NAND2 input each (the data-out latch's gates, sized as
* the kit's nand2_1: nfets 0.65 um, pfets 1 um); the other input is held high, so each NAND
* switches as the latch's would; its output carries the partner gate's input (~2 fF).
.subckt sa_nand2_load A B Y VP VN
XP1 Y A VP VP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 Y B VP VP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1 Y A m VN sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XN2 m B VN VN sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Cy Y VN 2f
.ends sa_nand2_load
Cso so 0 3f
Csob sob 0 3f
Xlso so vddl qso vddl 0 sa_nand2_load
Xlsob sob vddl qsob vddl 0 sa_nand2_load

.control
set num_threads=1
* Every vector is made here, in the constant plot, so that it outlives each run's plot.
let lo = -0.06
let hi = 0.06
let nsteps = 10
let run = 0
let failed = 0
let vd = 0
let half = 0
let n = 0
let rail = 0
let dout = 0
let dec = 0
let vdmv = 0
let width_mv = 0
let offset_mv = 0
let tstop = 0
let tend = 0
* Runs: 0 the low end, 1 the high end, 2 .. nsteps+1 the halvings, then the two ends of the
* final interval again. Each run is one decision: dec = +1 when SO ends high (BL read high),
* -1 when SOB does. The amplifier must start reset (SO and SOB within 50 mV of VDDL) and end
* resolved (its outputs at least half the rail apart at 3 ns, or at 12 ns in a repeat).
while run < nsteps + 4
  let vd = (lo + hi) / 2
  if run = 0 | run = nsteps + 2
    let vd = lo
  end
  if run = 1 | run = nsteps + 3
    let vd = hi
  end
  let half = vd / 2
  alter vdp dc = half
  alter vdn dc = half
  let tstop = 3e-9
  tran 2p 3n
  let n = length(time)
  let rail = v(vddl)[0]
  let dout = v(so)[n-1] - v(sob)[n-1]
  let tend = time[n-1]
  if v(so)[0] < rail - 0.05 | v(sob)[0] < rail - 0.05
    echo Error: sa_offset: SO and SOB were not both reset high before SAE
    let failed = 1
  end
  destroy all
* Cold and slow, an input within a fraction of a mV of the offset can leave the latch near
* balance at 3 ns (design note 41): only such a run is repeated over 12 ns.
  if failed = 0 & tend > 2.999e-9 & abs(dout) < rail / 2
    let tstop = 12e-9
    echo sa_offset: an input undecided at 3 ns, run again over 12 ns
    tran 2p 12n
    let n = length(time)
    let dout = v(so)[n-1] - v(sob)[n-1]
    let tend = time[n-1]
    destroy all
  end
  if tend < tstop - 1e-12
    echo Error: sa_offset: the transient stopped early
    let failed = 1
  end
  if abs(dout) < rail / 2
    echo Error: sa_offset: the decision did not resolve within the run
    let failed = 1
  end
  let dec = 1
  if dout < 0
    let dec = -1
  end
  let vdmv = vd * 1000
  echo sa_offset: input $&vdmv mV decides $&dec
  if dec > 0 & (run = 0 | run = nsteps + 2)
    echo Error: sa_offset: the low end decides high: the offset is outside the range, or the repeat differs
    let failed = 1
  end
  if dec < 0 & (run = 1 | run = nsteps + 3)
    echo Error: sa_offset: the high end decides low: the offset is outside the range, or the repeat differs
    let failed = 1
  end
  if failed > 0
    quit 1
  end
  if run > 1 & run < nsteps + 2
    if dec > 0
      let hi = vd
    else
      let lo = vd
    end
  end
  let run = run + 1
end
let width_mv = (hi - lo) * 1000
echo sa_offset: final interval $&width_mv mV wide
let offset_mv = (lo + hi) / 2 * 1000
print offset_mv
.endc
.end
