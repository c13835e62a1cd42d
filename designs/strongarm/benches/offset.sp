StrongARM comparator, input offset by a successive-approximation search in one transient
* Cycle 1 holds -50 mV and cycle 2 +50 mV, which must decide opposite ways. Cycles 3 to 12
* search from 0 V, 25 mV first and half as much each cycle, so the last step leaves an
* interval of 0.1 mV. The bench's post (python3 -m yamp.benches.offset) checks the record
* below and prints offset_mv, the input at which the decision turns.

.param cm = 0.6

* SUPPLIES AND CLOCK
* 500 MHz with 30 ps edges; evaluation while clk is high, from 1 ns + 2 ns per cycle
vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pulse(0 {vdd} 1n 30p 30p 970p 2n)

xdut clk inp inn outp outn vdd vss strongarm
cp outp 0 5f
cn outn 0 5f

* INPUT
binp inp 0 v = {cm} + v(vid) / 2
binn inn 0 v = {cm} - v(vid) / 2
bvid vid 0 v = v(bound) + v(held)
vbound bound 0 pwl(0 -50m 2.3n -50m 2.33n 50m 4.3n 50m 4.33n 0)

* SEARCH
* At the end of every evaluation the switch take samples the sign of outp - outn. The
* sign at +50 mV is kept as the sense of the decision, because where the latch has not
* taken over by the end of evaluation the outputs still follow the gate coupling from P
* and Q, whose sign is the opposite. From cycle 3 the switch store keeps the next input,
* the present one less the step times the sensed decision, and during reset the switch
* pass copies it to held, which sets the input of the next cycle. The holding nodes keep
* the loop open, and each sample is read through sgn, so a sign caught while it turns
* still moves the input by a whole step.
vstep step 0 pwl(0 25m 6.8n 25m 6.81n 12.5m 8.8n 12.5m 8.81n 6.25m 10.8n 6.25m 10.81n 3.125m
+ 12.8n 3.125m 12.81n 1.5625m 14.8n 1.5625m 14.81n 0.78125m 16.8n 0.78125m 16.81n 0.390625m
+ 18.8n 0.390625m 18.81n 0.1953125m 20.8n 0.1953125m 20.81n 0.09765625m
+ 22.8n 0.09765625m 22.81n 0.048828125m)
vtake take 0 pulse(0 1 1.93n 10p 10p 40p 2n)
vlearn learn 0 pulse(0 1 4.05n 10p 10p 100p 100n)
vstore store 0 pulse(0 1 6.05n 10p 10p 100p 2n)
vpass pass 0 pulse(0 1 6.3n 10p 10p 200p 2n)
vclear clear 0 pwl(0 1 4.5n 1 4.51n 0)
bsign sign 0 v = sgn(v(outp) - v(outn))
stake sign sampled take 0 hold
csampled sampled 0 1p
bdecided decided 0 v = sgn(v(sampled))
slearn decided sense learn 0 hold
csense sense 0 1p
bnext next 0 v = v(held) - v(step) * v(decided) * sgn(v(sense))
sstore next stored store 0 hold
cstored stored 0 1p
bcopy copy 0 v = v(stored)
spass copy held pass 0 hold
cheld held 0 1p
sclear held 0 clear 0 hold
.model hold sw vt=0.5 vh=0.1 ron=1 roff=1e12

* RECORD
* outp - outn is read when take opens, at 1.985 ns + 2 ns per cycle, and the sampled sign
* just after.
.control
tran 20p 26n
let diff = v(outp) - v(outn)
meas tran diff01 find diff at=1.985n
meas tran dec01 find v(decided) at=2.02n
meas tran vid01 find v(vid) at=1.985n
meas tran diff02 find diff at=3.985n
meas tran dec02 find v(decided) at=4.02n
meas tran vid02 find v(vid) at=3.985n
meas tran diff03 find diff at=5.985n
meas tran dec03 find v(decided) at=6.02n
meas tran vid03 find v(vid) at=5.985n
meas tran diff04 find diff at=7.985n
meas tran dec04 find v(decided) at=8.02n
meas tran vid04 find v(vid) at=7.985n
meas tran diff05 find diff at=9.985n
meas tran dec05 find v(decided) at=10.02n
meas tran vid05 find v(vid) at=9.985n
meas tran diff06 find diff at=11.985n
meas tran dec06 find v(decided) at=12.02n
meas tran vid06 find v(vid) at=11.985n
meas tran diff07 find diff at=13.985n
meas tran dec07 find v(decided) at=14.02n
meas tran vid07 find v(vid) at=13.985n
meas tran diff08 find diff at=15.985n
meas tran dec08 find v(decided) at=16.02n
meas tran vid08 find v(vid) at=15.985n
meas tran diff09 find diff at=17.985n
meas tran dec09 find v(decided) at=18.02n
meas tran vid09 find v(vid) at=17.985n
meas tran diff10 find diff at=19.985n
meas tran dec10 find v(decided) at=20.02n
meas tran vid10 find v(vid) at=19.985n
meas tran diff11 find diff at=21.985n
meas tran dec11 find v(decided) at=22.02n
meas tran vid11 find v(vid) at=21.985n
meas tran diff12 find diff at=23.985n
meas tran dec12 find v(decided) at=24.02n
meas tran vid12 find v(vid) at=23.985n
meas tran vid13 find v(vid) at=25.9n
.endc
.end
