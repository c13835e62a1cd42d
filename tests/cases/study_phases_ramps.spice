* study phase benches: ramps of known crossing times in place of a candidate
* Times are from 3.015 ns, the second rising clock's 50% point, at VDD = 1.08 V. P falls 2 mV/ps,
* fp 2 mV/ps, Y rises 1 mV/ps to 0.8 V; outn falls 2 mV/ps and outp 1 mV/ps from 100 ps; op rises
* 2 mV/ps and on 1 mV/ps from 300 ps. outn and op run past the rails, so that the differences
* keep growing through VDD/2. The 10 kOhm load and the 10 fF on clk give the charges.
.subckt strongarm clk inp inn outp outn vdd vss
vp p vss pwl(0 1.08 3.015n 1.08 3.555n 0)
vq q vss pwl(0 1.08 3.015n 1.08 4.095n 0)
vy y vss pwl(0 0 3.015n 0 3.815n 0.8)
vfp fp vss pwl(0 1.08 3.015n 1.08 3.555n 0)
vfn fn vss pwl(0 1.08 3.015n 1.08 4.095n 0)
vop op vss pwl(0 0 3.315n 0 4.395n 2.16)
von on vss pwl(0 0 3.315n 0 4.395n 1.08)
voutp outp vss pwl(0 1.08 3.115n 1.08 4.195n 0)
voutn outn vss pwl(0 1.08 3.115n 1.08 4.195n -1.08)
rload vdd vss 10k
cclk clk vss 10f
.ends
