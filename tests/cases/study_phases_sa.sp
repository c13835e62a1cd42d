Study candidate, StrongARM latch, crossing times and energy of one +1 mV decision

* The first cycle only resets, and the second decides from 3 ns. VCM, VTHN and VTHP are
* replaced by the common mode and the corner's latch thresholds before the run.
vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pulse(0 {vdd} 1n 30p 30p 970p 2n)
xdut clk inp inn outp outn vdd vss strongarm
cp outp 0 5f
cn outn 0 5f
vinp inp 0 'VCM + 0.0005'
vinn inn 0 'VCM - 0.0005'

.control
tran 2p 5n 0 2p
let lower = (v(outp) + v(outn) - abs(v(outp) - v(outn))) / 2
let spread = abs(v(outp) - v(outn))
let gap = spread / v(vdd)
let pfall = v(vdd) - v(xdut.p)
let outfall = v(vdd) - lower
meas tran clock_s when v(clk)=0.5*v(vdd) rise=2
meas tran p_s when pfall=VTHN rise=1 td=3n
meas tran out_s when outfall=VTHP rise=1 td=3n
meas tran start_v find spread when outfall=VTHP rise=1 td=3n
meas tran decide_s when gap=0.5 rise=1 td=3n
meas tran qvdd integ i(vdd) from=2.95n to=4.95n
meas tran qclk integ i(vclk) from=3n to=4n
.endc
.end
