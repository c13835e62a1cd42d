StrongARM comparator, three decisions at one differential input (second check of the offset search)
* The input is held for three 2 ns cycles, and the sign of outp - outn is read at the end of
* the third evaluation, as the offset bench reads it.

.param cm = 0.6
.param vin = 0

vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pulse(0 {vdd} 1n 30p 30p 970p 2n)
xdut clk inp inn outp outn vdd vss strongarm
cp outp 0 5f
cn outn 0 5f
vinp inp 0 {cm + vin / 2}
vinn inn 0 {cm - vin / 2}

.control
tran 20p 6.2n
let diff = v(outp) - v(outn)
meas tran last find diff at=5.985n
.endc
.end
