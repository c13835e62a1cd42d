StrongARM comparator, decisions, delay and energy over 38 clock cycles at 500 MHz

* SUPPLIES AND CLOCK
* Cycle k (0 to 37) evaluates from 1 ns + 2k ns to 2 ns + 2k ns
vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pulse(0 {vdd} 1n 30p 30p 970p 2n)

xdut clk inp inn outp outn vdd vss strongarm
cp outp 0 5f
cn outn 0 5f

* INPUT
* Each cycle's input is set during reset, 0.3 ns after the falling edge. Cycles 0 to 3 are the
* memory pairs at 0.60 V, 4 and 5 the delay cycles, and from cycle 6 to 29 each common mode
* from 0.45 V to 1.00 V takes +1 mV and -1 mV, in the order opposite to the common mode before,
* so that two decisions of one sign follow each other at every step: a comparator whose reset
* leaves it toggling decides every alternating sequence right. Cycles 30 to 33 repeat the memory
* pairs at 1.00 V and cycles 34 to 37 at 0.45 V.
binp inp 0 v = v(cm) + v(vid) / 2
binn inn 0 v = v(cm) - v(vid) / 2
vvid vid 0 pwl(0 -100m 2.3n -100m 2.33n 1m 4.3n 1m 4.33n 100m 6.3n 100m 6.33n -1m 8.3n -1m 8.33n 1m
+ 10.3n 1m 10.33n -1m 12.3n -1m 12.33n 1m 14.3n 1m 14.33n -1m 16.3n -1m 16.33n -1m 18.3n -1m 18.33n
+ 1m 20.3n 1m 20.33n 1m 22.3n 1m 22.33n -1m 24.3n -1m 24.33n -1m 26.3n -1m 26.33n 1m 28.3n 1m
+ 28.33n 1m 30.3n 1m 30.33n -1m 32.3n -1m 32.33n -1m 34.3n -1m 34.33n 1m 36.3n 1m 36.33n 1m 38.3n
+ 1m 38.33n -1m 40.3n -1m 40.33n -1m 42.3n -1m 42.33n 1m 44.3n 1m 44.33n 1m 46.3n 1m 46.33n -1m
+ 48.3n -1m 48.33n -1m 50.3n -1m 50.33n 1m 52.3n 1m 52.33n 1m 54.3n 1m 54.33n -1m 56.3n -1m 56.33n
+ -1m 58.3n -1m 58.33n 1m 60.3n 1m 60.33n -100m 62.3n -100m 62.33n 1m 64.3n 1m 64.33n 100m 66.3n
+ 100m 66.33n -1m 68.3n -1m 68.33n -100m 70.3n -100m 70.33n 1m 72.3n 1m 72.33n 100m 74.3n 100m
+ 74.33n -1m)
vcm cm 0 pwl(0 600m 12.3n 600m 12.33n 450m 16.3n 450m 16.33n 500m 20.3n 500m 20.33n 550m
+ 24.3n 550m 24.33n 600m 28.3n 600m 28.33n 650m 32.3n 650m 32.33n 700m 36.3n 700m
+ 36.33n 750m 40.3n 750m 40.33n 800m 44.3n 800m 44.33n 850m 48.3n 850m 48.33n 900m
+ 52.3n 900m 52.33n 950m 56.3n 950m 56.33n 1000m 68.3n 1000m 68.33n 450m)

* RECORD
* The delay target is |outp - outn| / VDD, so that val=0.5 serves at every supply.
* Its td starts the search at the clock's 50% point, so the crossing of the cycle before is
* passed over. Where no decision comes, the measure finds a later crossing, which the post
* discards, or fails, so every delay measure is listed in the bench's may_fail. An ideal clock
* source takes back on the falling edge what it gave on the rising one, so its charge is
* integrated only while clk rises and stays high, from 100 ps before the rising edge to 100 ps
* before the falling one. An integral whose window starts on the edge itself dropped the edge's
* first time step, 4% of the charge in most cycles and 60% in cycle 35. The run ends in the reset after the last cycle,
* at its first step past 76.97 ns, by a stop condition, so that no step has to land on the
* transient's end time: runs that had to end at 77 ns or at 76.96 ns failed at their last point
* with a time step too small (at 76.96 ns the last step asked for was 2.5e-23 s).
.control
stop when time > 76.97n
tran 20p 80n 0 20p
let diff = v(outp) - v(outn)
let gap = abs(diff) / v(vdd)
let lower = (v(outp) + v(outn) - abs(diff)) / 2

* MEMORY PAIRS
meas tran reset00 find lower at=0.99n
meas tran diff00 find diff at=1.985n
meas tran vid00 find v(vid) at=1.985n
meas tran cm00 find v(cm) at=1.985n
meas tran delay00 trig at=1.015n targ gap val=0.5 rise=1 td=1.015n
meas tran qvdd00 integ i(vdd) from=0.95n to=2.95n
meas tran qclk00 integ i(vclk) from=0.9n to=1.9n

meas tran reset01 find lower at=2.99n
meas tran diff01 find diff at=3.985n
meas tran vid01 find v(vid) at=3.985n
meas tran cm01 find v(cm) at=3.985n
meas tran delay01 trig at=3.015n targ gap val=0.5 rise=1 td=3.015n
meas tran qvdd01 integ i(vdd) from=2.95n to=4.95n
meas tran qclk01 integ i(vclk) from=2.9n to=3.9n

meas tran reset02 find lower at=4.99n
meas tran diff02 find diff at=5.985n
meas tran vid02 find v(vid) at=5.985n
meas tran cm02 find v(cm) at=5.985n
meas tran delay02 trig at=5.015n targ gap val=0.5 rise=1 td=5.015n
meas tran qvdd02 integ i(vdd) from=4.95n to=6.95n
meas tran qclk02 integ i(vclk) from=4.9n to=5.9n

meas tran reset03 find lower at=6.99n
meas tran diff03 find diff at=7.985n
meas tran vid03 find v(vid) at=7.985n
meas tran cm03 find v(cm) at=7.985n
meas tran delay03 trig at=7.015n targ gap val=0.5 rise=1 td=7.015n
meas tran qvdd03 integ i(vdd) from=6.95n to=8.95n
meas tran qclk03 integ i(vclk) from=6.9n to=7.9n

* DELAY CYCLES
meas tran reset04 find lower at=8.99n
meas tran diff04 find diff at=9.985n
meas tran vid04 find v(vid) at=9.985n
meas tran cm04 find v(cm) at=9.985n
meas tran delay04 trig at=9.015n targ gap val=0.5 rise=1 td=9.015n
meas tran qvdd04 integ i(vdd) from=8.95n to=10.95n
meas tran qclk04 integ i(vclk) from=8.9n to=9.9n

meas tran reset05 find lower at=10.99n
meas tran diff05 find diff at=11.985n
meas tran vid05 find v(vid) at=11.985n
meas tran cm05 find v(cm) at=11.985n
meas tran delay05 trig at=11.015n targ gap val=0.5 rise=1 td=11.015n
meas tran qvdd05 integ i(vdd) from=10.95n to=12.95n
meas tran qclk05 integ i(vclk) from=10.9n to=11.9n

* COMMON MODE 0.45 V
meas tran reset06 find lower at=12.99n
meas tran diff06 find diff at=13.985n
meas tran vid06 find v(vid) at=13.985n
meas tran cm06 find v(cm) at=13.985n
meas tran delay06 trig at=13.015n targ gap val=0.5 rise=1 td=13.015n
meas tran qvdd06 integ i(vdd) from=12.95n to=14.95n
meas tran qclk06 integ i(vclk) from=12.9n to=13.9n

meas tran reset07 find lower at=14.99n
meas tran diff07 find diff at=15.985n
meas tran vid07 find v(vid) at=15.985n
meas tran cm07 find v(cm) at=15.985n
meas tran delay07 trig at=15.015n targ gap val=0.5 rise=1 td=15.015n
meas tran qvdd07 integ i(vdd) from=14.95n to=16.95n
meas tran qclk07 integ i(vclk) from=14.9n to=15.9n

* COMMON MODE 0.50 V
meas tran reset08 find lower at=16.99n
meas tran diff08 find diff at=17.985n
meas tran vid08 find v(vid) at=17.985n
meas tran cm08 find v(cm) at=17.985n
meas tran delay08 trig at=17.015n targ gap val=0.5 rise=1 td=17.015n
meas tran qvdd08 integ i(vdd) from=16.95n to=18.95n
meas tran qclk08 integ i(vclk) from=16.9n to=17.9n

meas tran reset09 find lower at=18.99n
meas tran diff09 find diff at=19.985n
meas tran vid09 find v(vid) at=19.985n
meas tran cm09 find v(cm) at=19.985n
meas tran delay09 trig at=19.015n targ gap val=0.5 rise=1 td=19.015n
meas tran qvdd09 integ i(vdd) from=18.95n to=20.95n
meas tran qclk09 integ i(vclk) from=18.9n to=19.9n

* COMMON MODE 0.55 V
meas tran reset10 find lower at=20.99n
meas tran diff10 find diff at=21.985n
meas tran vid10 find v(vid) at=21.985n
meas tran cm10 find v(cm) at=21.985n
meas tran delay10 trig at=21.015n targ gap val=0.5 rise=1 td=21.015n
meas tran qvdd10 integ i(vdd) from=20.95n to=22.95n
meas tran qclk10 integ i(vclk) from=20.9n to=21.9n

meas tran reset11 find lower at=22.99n
meas tran diff11 find diff at=23.985n
meas tran vid11 find v(vid) at=23.985n
meas tran cm11 find v(cm) at=23.985n
meas tran delay11 trig at=23.015n targ gap val=0.5 rise=1 td=23.015n
meas tran qvdd11 integ i(vdd) from=22.95n to=24.95n
meas tran qclk11 integ i(vclk) from=22.9n to=23.9n

* COMMON MODE 0.60 V
meas tran reset12 find lower at=24.99n
meas tran diff12 find diff at=25.985n
meas tran vid12 find v(vid) at=25.985n
meas tran cm12 find v(cm) at=25.985n
meas tran delay12 trig at=25.015n targ gap val=0.5 rise=1 td=25.015n
meas tran qvdd12 integ i(vdd) from=24.95n to=26.95n
meas tran qclk12 integ i(vclk) from=24.9n to=25.9n

meas tran reset13 find lower at=26.99n
meas tran diff13 find diff at=27.985n
meas tran vid13 find v(vid) at=27.985n
meas tran cm13 find v(cm) at=27.985n
meas tran delay13 trig at=27.015n targ gap val=0.5 rise=1 td=27.015n
meas tran qvdd13 integ i(vdd) from=26.95n to=28.95n
meas tran qclk13 integ i(vclk) from=26.9n to=27.9n

* COMMON MODE 0.65 V
meas tran reset14 find lower at=28.99n
meas tran diff14 find diff at=29.985n
meas tran vid14 find v(vid) at=29.985n
meas tran cm14 find v(cm) at=29.985n
meas tran delay14 trig at=29.015n targ gap val=0.5 rise=1 td=29.015n
meas tran qvdd14 integ i(vdd) from=28.95n to=30.95n
meas tran qclk14 integ i(vclk) from=28.9n to=29.9n

meas tran reset15 find lower at=30.99n
meas tran diff15 find diff at=31.985n
meas tran vid15 find v(vid) at=31.985n
meas tran cm15 find v(cm) at=31.985n
meas tran delay15 trig at=31.015n targ gap val=0.5 rise=1 td=31.015n
meas tran qvdd15 integ i(vdd) from=30.95n to=32.95n
meas tran qclk15 integ i(vclk) from=30.9n to=31.9n

* COMMON MODE 0.70 V
meas tran reset16 find lower at=32.99n
meas tran diff16 find diff at=33.985n
meas tran vid16 find v(vid) at=33.985n
meas tran cm16 find v(cm) at=33.985n
meas tran delay16 trig at=33.015n targ gap val=0.5 rise=1 td=33.015n
meas tran qvdd16 integ i(vdd) from=32.95n to=34.95n
meas tran qclk16 integ i(vclk) from=32.9n to=33.9n

meas tran reset17 find lower at=34.99n
meas tran diff17 find diff at=35.985n
meas tran vid17 find v(vid) at=35.985n
meas tran cm17 find v(cm) at=35.985n
meas tran delay17 trig at=35.015n targ gap val=0.5 rise=1 td=35.015n
meas tran qvdd17 integ i(vdd) from=34.95n to=36.95n
meas tran qclk17 integ i(vclk) from=34.9n to=35.9n

* COMMON MODE 0.75 V
meas tran reset18 find lower at=36.99n
meas tran diff18 find diff at=37.985n
meas tran vid18 find v(vid) at=37.985n
meas tran cm18 find v(cm) at=37.985n
meas tran delay18 trig at=37.015n targ gap val=0.5 rise=1 td=37.015n
meas tran qvdd18 integ i(vdd) from=36.95n to=38.95n
meas tran qclk18 integ i(vclk) from=36.9n to=37.9n

meas tran reset19 find lower at=38.99n
meas tran diff19 find diff at=39.985n
meas tran vid19 find v(vid) at=39.985n
meas tran cm19 find v(cm) at=39.985n
meas tran delay19 trig at=39.015n targ gap val=0.5 rise=1 td=39.015n
meas tran qvdd19 integ i(vdd) from=38.95n to=40.95n
meas tran qclk19 integ i(vclk) from=38.9n to=39.9n

* COMMON MODE 0.80 V
meas tran reset20 find lower at=40.99n
meas tran diff20 find diff at=41.985n
meas tran vid20 find v(vid) at=41.985n
meas tran cm20 find v(cm) at=41.985n
meas tran delay20 trig at=41.015n targ gap val=0.5 rise=1 td=41.015n
meas tran qvdd20 integ i(vdd) from=40.95n to=42.95n
meas tran qclk20 integ i(vclk) from=40.9n to=41.9n

meas tran reset21 find lower at=42.99n
meas tran diff21 find diff at=43.985n
meas tran vid21 find v(vid) at=43.985n
meas tran cm21 find v(cm) at=43.985n
meas tran delay21 trig at=43.015n targ gap val=0.5 rise=1 td=43.015n
meas tran qvdd21 integ i(vdd) from=42.95n to=44.95n
meas tran qclk21 integ i(vclk) from=42.9n to=43.9n

* COMMON MODE 0.85 V
meas tran reset22 find lower at=44.99n
meas tran diff22 find diff at=45.985n
meas tran vid22 find v(vid) at=45.985n
meas tran cm22 find v(cm) at=45.985n
meas tran delay22 trig at=45.015n targ gap val=0.5 rise=1 td=45.015n
meas tran qvdd22 integ i(vdd) from=44.95n to=46.95n
meas tran qclk22 integ i(vclk) from=44.9n to=45.9n

meas tran reset23 find lower at=46.99n
meas tran diff23 find diff at=47.985n
meas tran vid23 find v(vid) at=47.985n
meas tran cm23 find v(cm) at=47.985n
meas tran delay23 trig at=47.015n targ gap val=0.5 rise=1 td=47.015n
meas tran qvdd23 integ i(vdd) from=46.95n to=48.95n
meas tran qclk23 integ i(vclk) from=46.9n to=47.9n

* COMMON MODE 0.90 V
meas tran reset24 find lower at=48.99n
meas tran diff24 find diff at=49.985n
meas tran vid24 find v(vid) at=49.985n
meas tran cm24 find v(cm) at=49.985n
meas tran delay24 trig at=49.015n targ gap val=0.5 rise=1 td=49.015n
meas tran qvdd24 integ i(vdd) from=48.95n to=50.95n
meas tran qclk24 integ i(vclk) from=48.9n to=49.9n

meas tran reset25 find lower at=50.99n
meas tran diff25 find diff at=51.985n
meas tran vid25 find v(vid) at=51.985n
meas tran cm25 find v(cm) at=51.985n
meas tran delay25 trig at=51.015n targ gap val=0.5 rise=1 td=51.015n
meas tran qvdd25 integ i(vdd) from=50.95n to=52.95n
meas tran qclk25 integ i(vclk) from=50.9n to=51.9n

* COMMON MODE 0.95 V
meas tran reset26 find lower at=52.99n
meas tran diff26 find diff at=53.985n
meas tran vid26 find v(vid) at=53.985n
meas tran cm26 find v(cm) at=53.985n
meas tran delay26 trig at=53.015n targ gap val=0.5 rise=1 td=53.015n
meas tran qvdd26 integ i(vdd) from=52.95n to=54.95n
meas tran qclk26 integ i(vclk) from=52.9n to=53.9n

meas tran reset27 find lower at=54.99n
meas tran diff27 find diff at=55.985n
meas tran vid27 find v(vid) at=55.985n
meas tran cm27 find v(cm) at=55.985n
meas tran delay27 trig at=55.015n targ gap val=0.5 rise=1 td=55.015n
meas tran qvdd27 integ i(vdd) from=54.95n to=56.95n
meas tran qclk27 integ i(vclk) from=54.9n to=55.9n

* COMMON MODE 1.00 V
meas tran reset28 find lower at=56.99n
meas tran diff28 find diff at=57.985n
meas tran vid28 find v(vid) at=57.985n
meas tran cm28 find v(cm) at=57.985n
meas tran delay28 trig at=57.015n targ gap val=0.5 rise=1 td=57.015n
meas tran qvdd28 integ i(vdd) from=56.95n to=58.95n
meas tran qclk28 integ i(vclk) from=56.9n to=57.9n

meas tran reset29 find lower at=58.99n
meas tran diff29 find diff at=59.985n
meas tran vid29 find v(vid) at=59.985n
meas tran cm29 find v(cm) at=59.985n
meas tran delay29 trig at=59.015n targ gap val=0.5 rise=1 td=59.015n
meas tran qvdd29 integ i(vdd) from=58.95n to=60.95n
meas tran qclk29 integ i(vclk) from=58.9n to=59.9n

* MEMORY PAIRS AT 1.00 V
meas tran reset30 find lower at=60.99n
meas tran diff30 find diff at=61.985n
meas tran vid30 find v(vid) at=61.985n
meas tran cm30 find v(cm) at=61.985n
meas tran delay30 trig at=61.015n targ gap val=0.5 rise=1 td=61.015n
meas tran qvdd30 integ i(vdd) from=60.95n to=62.95n
meas tran qclk30 integ i(vclk) from=60.9n to=61.9n

meas tran reset31 find lower at=62.99n
meas tran diff31 find diff at=63.985n
meas tran vid31 find v(vid) at=63.985n
meas tran cm31 find v(cm) at=63.985n
meas tran delay31 trig at=63.015n targ gap val=0.5 rise=1 td=63.015n
meas tran qvdd31 integ i(vdd) from=62.95n to=64.95n
meas tran qclk31 integ i(vclk) from=62.9n to=63.9n

meas tran reset32 find lower at=64.99n
meas tran diff32 find diff at=65.985n
meas tran vid32 find v(vid) at=65.985n
meas tran cm32 find v(cm) at=65.985n
meas tran delay32 trig at=65.015n targ gap val=0.5 rise=1 td=65.015n
meas tran qvdd32 integ i(vdd) from=64.95n to=66.95n
meas tran qclk32 integ i(vclk) from=64.9n to=65.9n

meas tran reset33 find lower at=66.99n
meas tran diff33 find diff at=67.985n
meas tran vid33 find v(vid) at=67.985n
meas tran cm33 find v(cm) at=67.985n
meas tran delay33 trig at=67.015n targ gap val=0.5 rise=1 td=67.015n
meas tran qvdd33 integ i(vdd) from=66.95n to=68.95n
meas tran qclk33 integ i(vclk) from=66.9n to=67.9n

* MEMORY PAIRS AT 0.45 V
meas tran reset34 find lower at=68.99n
meas tran diff34 find diff at=69.985n
meas tran vid34 find v(vid) at=69.985n
meas tran cm34 find v(cm) at=69.985n
meas tran delay34 trig at=69.015n targ gap val=0.5 rise=1 td=69.015n
meas tran qvdd34 integ i(vdd) from=68.95n to=70.95n
meas tran qclk34 integ i(vclk) from=68.9n to=69.9n

meas tran reset35 find lower at=70.99n
meas tran diff35 find diff at=71.985n
meas tran vid35 find v(vid) at=71.985n
meas tran cm35 find v(cm) at=71.985n
meas tran delay35 trig at=71.015n targ gap val=0.5 rise=1 td=71.015n
meas tran qvdd35 integ i(vdd) from=70.95n to=72.95n
meas tran qclk35 integ i(vclk) from=70.9n to=71.9n

meas tran reset36 find lower at=72.99n
meas tran diff36 find diff at=73.985n
meas tran vid36 find v(vid) at=73.985n
meas tran cm36 find v(cm) at=73.985n
meas tran delay36 trig at=73.015n targ gap val=0.5 rise=1 td=73.015n
meas tran qvdd36 integ i(vdd) from=72.95n to=74.95n
meas tran qclk36 integ i(vclk) from=72.9n to=73.9n

meas tran reset37 find lower at=74.99n
meas tran diff37 find diff at=75.985n
meas tran vid37 find v(vid) at=75.985n
meas tran cm37 find v(cm) at=75.985n
meas tran delay37 trig at=75.015n targ gap val=0.5 rise=1 td=75.015n
meas tran qvdd37 integ i(vdd) from=74.95n to=76.95n
meas tran qclk37 integ i(vclk) from=74.9n to=75.9n
.endc
.end
