* crossing: the charge that the interface's crossing pairs put into the core's domain.
* The interface (registers, senders, clock gate) on an ideal digital supply drives every
* crossing pair into its 20 fF wire (as the top level's estimated load) and a matched receiver
* (cross-coupled nand2_m, as ctrl's) on an ideal core domain, VDDL and VSS. The net current
* out of the two core sources is what the pairs inject: a pair whose two wires move at the same
* time in opposite ways injects none, a skewed pair a charge that, on the chip, can leave the
* VDDL/VSS island only through the return's package (design notes, note 11).
* CLK every 10 ns, EN = 1; A and D flip every cycle in a checkerboard (half of the pairs' true
* wires rise, half fall), launched 0.3 ns after CLK rises; WE and the Q pairs are static.
* Prints, for the fast speed and then LN: q_pp_fc (the largest peak-to-peak of the net charge
* in the 4 ns after a launch) and i_pp_ua (peak-to-peak of the net current over two launches).
.param vdd=1.8 vdig=1.8
.csparam vdigc = {vdig}
Vdd VDDD 0 {vdig}
Vddl VDDL 0 {vdd}
Vss VSS 0 0
Vclk CLK 0 PULSE(0 {vdig} 2n 0.15n 0.15n 4.85n 10n)
Ven EN 0 {vdig}
Vln LN 0 0
Vwe WE 0 0
Vdp DP 0 PULSE(0 {vdig} 2.3n 0.15n 0.15n 9.85n 20n)
Vdn DN 0 PULSE({vdig} 0 2.3n 0.15n 0.15n 9.85n 20n)
XI VDDD 0 VSS CLK EN WE LN DP DN DP DN DP DN DP DN DP DN DP DN DP DN DP DN DP DN DP DN
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ CK_T CK_C WE_T WE_C LN_T LN_C A0T A0C A1T A1C A2T A2C A3T A3C D0T D0C D1T D1C D2T D2C D3T D3C D4T D4C D5T D5C D6T D6C D7T D7C D8T D8C D9T D9C D10T D10C D11T D11C D12T D12C D13T D13C D14T D14C D15T D15C
+ Q0T Q0C Q1T Q1C Q2T Q2C Q3T Q3C Q4T Q4C Q5T Q5C Q6T Q6C Q7T Q7C Q8T Q8C Q9T Q9C Q10T Q10C Q11T Q11C Q12T Q12C Q13T Q13C Q14T Q14C Q15T Q15C
+ interface
* the crossing wires and their matched receivers on the core domain
CwCKt CK_T VSS 20f
CwCKc CK_C VSS 20f
XrCKa CK_C rCKb rCK VDDL VSS nand2_m
XrCKb CK_T rCK rCKb VDDL VSS nand2_m
CwWEt WE_T VSS 20f
CwWEc WE_C VSS 20f
XrWEa WE_C rWEb rWE VDDL VSS nand2_m
XrWEb WE_T rWE rWEb VDDL VSS nand2_m
CwLNt LN_T VSS 20f
CwLNc LN_C VSS 20f
XrLNa LN_C rLNb rLN VDDL VSS nand2_m
XrLNb LN_T rLN rLNb VDDL VSS nand2_m
CwA0t A0T VSS 20f
CwA0c A0C VSS 20f
XrA0a A0C rA0b rA0 VDDL VSS nand2_m
XrA0b A0T rA0 rA0b VDDL VSS nand2_m
CwA1t A1T VSS 20f
CwA1c A1C VSS 20f
XrA1a A1C rA1b rA1 VDDL VSS nand2_m
XrA1b A1T rA1 rA1b VDDL VSS nand2_m
CwA2t A2T VSS 20f
CwA2c A2C VSS 20f
XrA2a A2C rA2b rA2 VDDL VSS nand2_m
XrA2b A2T rA2 rA2b VDDL VSS nand2_m
CwA3t A3T VSS 20f
CwA3c A3C VSS 20f
XrA3a A3C rA3b rA3 VDDL VSS nand2_m
XrA3b A3T rA3 rA3b VDDL VSS nand2_m
CwD0t D0T VSS 20f
CwD0c D0C VSS 20f
XrD0a D0C rD0b rD0 VDDL VSS nand2_m
XrD0b D0T rD0 rD0b VDDL VSS nand2_m
CwD1t D1T VSS 20f
CwD1c D1C VSS 20f
XrD1a D1C rD1b rD1 VDDL VSS nand2_m
XrD1b D1T rD1 rD1b VDDL VSS nand2_m
CwD2t D2T VSS 20f
CwD2c D2C VSS 20f
XrD2a D2C rD2b rD2 VDDL VSS nand2_m
XrD2b D2T rD2 rD2b VDDL VSS nand2_m
CwD3t D3T VSS 20f
CwD3c D3C VSS 20f
XrD3a D3C rD3b rD3 VDDL VSS nand2_m
XrD3b D3T rD3 rD3b VDDL VSS nand2_m
CwD4t D4T VSS 20f
CwD4c D4C VSS 20f
XrD4a D4C rD4b rD4 VDDL VSS nand2_m
XrD4b D4T rD4 rD4b VDDL VSS nand2_m
CwD5t D5T VSS 20f
CwD5c D5C VSS 20f
XrD5a D5C rD5b rD5 VDDL VSS nand2_m
XrD5b D5T rD5 rD5b VDDL VSS nand2_m
CwD6t D6T VSS 20f
CwD6c D6C VSS 20f
XrD6a D6C rD6b rD6 VDDL VSS nand2_m
XrD6b D6T rD6 rD6b VDDL VSS nand2_m
CwD7t D7T VSS 20f
CwD7c D7C VSS 20f
XrD7a D7C rD7b rD7 VDDL VSS nand2_m
XrD7b D7T rD7 rD7b VDDL VSS nand2_m
CwD8t D8T VSS 20f
CwD8c D8C VSS 20f
XrD8a D8C rD8b rD8 VDDL VSS nand2_m
XrD8b D8T rD8 rD8b VDDL VSS nand2_m
CwD9t D9T VSS 20f
CwD9c D9C VSS 20f
XrD9a D9C rD9b rD9 VDDL VSS nand2_m
XrD9b D9T rD9 rD9b VDDL VSS nand2_m
CwD10t D10T VSS 20f
CwD10c D10C VSS 20f
XrD10a D10C rD10b rD10 VDDL VSS nand2_m
XrD10b D10T rD10 rD10b VDDL VSS nand2_m
CwD11t D11T VSS 20f
CwD11c D11C VSS 20f
XrD11a D11C rD11b rD11 VDDL VSS nand2_m
XrD11b D11T rD11 rD11b VDDL VSS nand2_m
CwD12t D12T VSS 20f
CwD12c D12C VSS 20f
XrD12a D12C rD12b rD12 VDDL VSS nand2_m
XrD12b D12T rD12 rD12b VDDL VSS nand2_m
CwD13t D13T VSS 20f
CwD13c D13C VSS 20f
XrD13a D13C rD13b rD13 VDDL VSS nand2_m
XrD13b D13T rD13 rD13b VDDL VSS nand2_m
CwD14t D14T VSS 20f
CwD14c D14C VSS 20f
XrD14a D14C rD14b rD14 VDDL VSS nand2_m
XrD14b D14T rD14 rD14b VDDL VSS nand2_m
CwD15t D15T VSS 20f
CwD15c D15C VSS 20f
XrD15a D15C rD15b rD15 VDDL VSS nand2_m
XrD15b D15T rD15 rD15b VDDL VSS nand2_m
* the Q pairs (driven by the core) held static: Q = 0
VqT0 Q0T 0 0
VqC0 Q0C 0 {vdig}
VqT1 Q1T 0 0
VqC1 Q1C 0 {vdig}
VqT2 Q2T 0 0
VqC2 Q2C 0 {vdig}
VqT3 Q3T 0 0
VqC3 Q3C 0 {vdig}
VqT4 Q4T 0 0
VqC4 Q4C 0 {vdig}
VqT5 Q5T 0 0
VqC5 Q5C 0 {vdig}
VqT6 Q6T 0 0
VqC6 Q6C 0 {vdig}
VqT7 Q7T 0 0
VqC7 Q7C 0 {vdig}
VqT8 Q8T 0 0
VqC8 Q8C 0 {vdig}
VqT9 Q9T 0 0
VqC9 Q9C 0 {vdig}
VqT10 Q10T 0 0
VqC10 Q10C 0 {vdig}
VqT11 Q11T 0 0
VqC11 Q11C 0 {vdig}
VqT12 Q12T 0 0
VqC12 Q12C 0 {vdig}
VqT13 Q13T 0 0
VqC13 Q13C 0 {vdig}
VqT14 Q14T 0 0
VqC14 Q14C 0 {vdig}
VqT15 Q15T 0 0
VqC15 Q15C 0 {vdig}
.tran 5p 32n
.control
set num_threads=1
save i(vss) i(vddl)
let lnv = 0
while lnv < 2
  if lnv = 1
    alter vln dc = $&vdigc
  end
  run
  let inet = i(vss) + i(vddl)
  let qnet = integ(inet)
  meas tran qa_max max qnet from=11.9n to=16n
  meas tran qa_min min qnet from=11.9n to=16n
  meas tran qb_max max qnet from=21.9n to=26n
  meas tran qb_min min qnet from=21.9n to=26n
  meas tran i_max max inet from=11.9n to=30n
  meas tran i_min min inet from=11.9n to=30n
  let qa = qa_max - qa_min
  let qb = qb_max - qb_min
  let qpp = qa
  if qb > qa
    let qpp = qb
  end
  let q_pp_fc = qpp * 1e15
  let i_pp_ua = (i_max - i_min) * 1e6
  if lnv = 0
    print q_pp_fc i_pp_ua
  else
    let q_pp_ln_fc = q_pp_fc
    let i_pp_ln_ua = i_pp_ua
    print q_pp_ln_fc i_pp_ln_ua
  end
  let lnv = lnv + 1
end
.endc
.end
