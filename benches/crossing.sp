* crossing: VSS bounce from the domain crossings alone, fast speed
* The interface and the boundary as in the macro, the island (rsb_rail, the package on VDD
* and VSS) and its distribution loads. Every input pair switches on the first measured edge (a
* write after a read), A and D switch back on the second (a write after a write), and all 16 Q
* pairs flip each cycle. The figure is VSS peak to peak over the two whole cycles.
.include inc/package.inc
.param vdd=1.8 vdig=1.8 per=10n lnv=0
Vbvdd bvdd 0 {vdd}
Vbvdig VDIG 0 {vdig}
Xpv bvdd VDD package
Xpg 0 VSS package
Xrail VDD VDDL VSS rsb_rail
Xif VDIG 0 VSS CLK EN WE LN A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1
+ Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 CK_T CK_C WE_T WE_C LN_T LN_C A0T A0C A1T A1C A2T
+ A2C A3T A3C D0T D0C D1T D1C D2T D2C D3T D3C D4T D4C D5T D5C D6T D6C D7T D7C D8T D8C D9T D9C D10T
+ D10C D11T D11C D12T D12C D13T D13C D14T D14C D15T D15C Q0T Q0C Q1T Q1C Q2T Q2C Q3T Q3C Q4T Q4C Q5T
+ Q5C Q6T Q6C Q7T Q7C Q8T Q8C Q9T Q9C Q10T Q10C Q11T Q11C Q12T Q12C Q13T Q13C Q14T Q14C Q15T Q15C
+ interface
Xbd CK_T CK_C WE_T WE_C LN_T LN_C A0T A0C A1T A1C A2T A2C A3T A3C D0T D0C D1T D1C D2T D2C D3T D3C
+ D4T D4C D5T D5C D6T D6C D7T D7C D8T D8C D9T D9C D10T D10C D11T D11C D12T D12C D13T D13C D14T D14C
+ D15T D15C Q0T Q0C Q1T Q1C Q2T Q2C Q3T Q3C Q4T Q4C Q5T Q5C Q6T Q6C Q7T Q7C Q8T Q8C Q9T Q9C Q10T
+ Q10C Q11T Q11C Q12T Q12C Q13T Q13C Q14T Q14C Q15T Q15C CKL_T CKL_C WEL_T WEL_C LNL_T LNL_C A0LT
+ A0LC A1LT A1LC A2LT A2LC A3LT A3LC D0LT D0LC D1LT D1LC D2LT D2LC D3LT D3LC D4LT D4LC D5LT D5LC
+ D6LT D6LC D7LT D7LC D8LT D8LC D9LT D9LC D10LT D10LC D11LT D11LC D12LT D12LC D13LT D13LC D14LT
+ D14LC D15LT D15LC QW0 QW1 QW2 QW3 QW4 QW5 QW6 QW7 QW8 QW9 QW10 QW11 QW12 QW13 QW14 QW15 LNL_T
+ LNL_C VDDL VSS boundary
.include inc/crossing.inc
.tran 5p 35n 0 100p
.control
set num_threads=1
save v(vss)
run
meas tran vmax max v(vss) from=14.9n to=34.9n
meas tran vmin min v(vss) from=14.9n to=34.9n
let bounce_mv = (vmax - vmin) * 1e3
print bounce_mv
.endc
.end
