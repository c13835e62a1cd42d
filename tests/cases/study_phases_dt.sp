Study candidate, double tail, crossing times and energy of one +1 mV decision

* The first cycle only resets, and the second decides from 3 ns. VCM and VTHN are replaced
* by the common mode and the corner's latch NMOS threshold before the run. With inp above
* inn, fp falls first and releases op.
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
let upper = (v(xdut.op) + v(xdut.on) + abs(v(xdut.op) - v(xdut.on))) / 2
let spread = abs(v(xdut.op) - v(xdut.on))
let split = spread / v(vdd)
let gap = abs(v(outp) - v(outn)) / v(vdd)
meas tran clock_s when v(clk)=0.5*v(vdd) rise=2
meas tran fp_s when v(xdut.fp)=VTHN fall=1 td=3n
meas tran op_s when upper=VTHN rise=1 td=3n
meas tran start_v find spread when upper=VTHN rise=1 td=3n
meas tran split_s when split=0.5 rise=1 td=3n
meas tran decide_s when gap=0.5 rise=1 td=3n
meas tran qvdd integ i(vdd) from=2.95n to=4.95n
meas tran qclk integ i(vclk) from=3n to=4n
.endc
.end
