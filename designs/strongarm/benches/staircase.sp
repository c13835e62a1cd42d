StrongARM comparator, input offset by a staircase on the differential input

.param cm = 0.6
.param start = -1m
.param step = 0.05m

* SUPPLIES AND CLOCK
vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pulse(0 {vdd} 1n 30p 30p 970p 2n)

xdut clk inp inn outp outn vdd vss strongarm
cp outp 0 5f
cn outn 0 5f

* STAIRCASE
* count holds the number of steps taken and moves by one 0.3 ns after each falling clock
* edge, so every input is settled long before the next evaluation starts.
binp inp 0 v = {cm} + v(vid) / 2
binn inn 0 v = {cm} - v(vid) / 2
bvid vid 0 v = {start} + {step} * v(count)
vcount count 0 pwl(0 0 2.3n 0 2.33n 1 4.3n 1 4.33n 2 6.3n 2 6.33n 3 8.3n 3 8.33n 4 10.3n 4
+ 10.33n 5 12.3n 5 12.33n 6 14.3n 6 14.33n 7 16.3n 7 16.33n 8 18.3n 8 18.33n 9 20.3n 9 20.33n 10
+ 22.3n 10 22.33n 11 24.3n 11 24.33n 12 26.3n 12 26.33n 13 28.3n 13 28.33n 14 30.3n 14 30.33n 15
+ 32.3n 15 32.33n 16 34.3n 16 34.33n 17 36.3n 17 36.33n 18 38.3n 18 38.33n 19 40.3n 19 40.33n 20
+ 42.3n 20 42.33n 21 44.3n 21 44.33n 22 46.3n 22 46.33n 23 48.3n 23 48.33n 24 50.3n 24 50.33n 25
+ 52.3n 25 52.33n 26 54.3n 26 54.33n 27 56.3n 27 56.33n 28 58.3n 28 58.33n 29 60.3n 29 60.33n 30
+ 62.3n 30 62.33n 31 64.3n 31 64.33n 32 66.3n 32 66.33n 33 68.3n 33 68.33n 34 70.3n 34 70.33n 35
+ 72.3n 35 72.33n 36 74.3n 36 74.33n 37 76.3n 37 76.33n 38 78.3n 38 78.33n 39 80.3n 39 80.33n 40)

* RECORD
* Cycle k evaluates from 1 ns + 2 ns * (k - 1). Both values are read 15 ps before the
* falling clock edge.
.control
tran 20p 82.1n
let diff = v(outp) - v(outn)
meas tran diff01 find diff at=1.985n
meas tran vid01 find v(vid) at=1.985n
meas tran diff02 find diff at=3.985n
meas tran vid02 find v(vid) at=3.985n
meas tran diff03 find diff at=5.985n
meas tran vid03 find v(vid) at=5.985n
meas tran diff04 find diff at=7.985n
meas tran vid04 find v(vid) at=7.985n
meas tran diff05 find diff at=9.985n
meas tran vid05 find v(vid) at=9.985n
meas tran diff06 find diff at=11.985n
meas tran vid06 find v(vid) at=11.985n
meas tran diff07 find diff at=13.985n
meas tran vid07 find v(vid) at=13.985n
meas tran diff08 find diff at=15.985n
meas tran vid08 find v(vid) at=15.985n
meas tran diff09 find diff at=17.985n
meas tran vid09 find v(vid) at=17.985n
meas tran diff10 find diff at=19.985n
meas tran vid10 find v(vid) at=19.985n
meas tran diff11 find diff at=21.985n
meas tran vid11 find v(vid) at=21.985n
meas tran diff12 find diff at=23.985n
meas tran vid12 find v(vid) at=23.985n
meas tran diff13 find diff at=25.985n
meas tran vid13 find v(vid) at=25.985n
meas tran diff14 find diff at=27.985n
meas tran vid14 find v(vid) at=27.985n
meas tran diff15 find diff at=29.985n
meas tran vid15 find v(vid) at=29.985n
meas tran diff16 find diff at=31.985n
meas tran vid16 find v(vid) at=31.985n
meas tran diff17 find diff at=33.985n
meas tran vid17 find v(vid) at=33.985n
meas tran diff18 find diff at=35.985n
meas tran vid18 find v(vid) at=35.985n
meas tran diff19 find diff at=37.985n
meas tran vid19 find v(vid) at=37.985n
meas tran diff20 find diff at=39.985n
meas tran vid20 find v(vid) at=39.985n
meas tran diff21 find diff at=41.985n
meas tran vid21 find v(vid) at=41.985n
meas tran diff22 find diff at=43.985n
meas tran vid22 find v(vid) at=43.985n
meas tran diff23 find diff at=45.985n
meas tran vid23 find v(vid) at=45.985n
meas tran diff24 find diff at=47.985n
meas tran vid24 find v(vid) at=47.985n
meas tran diff25 find diff at=49.985n
meas tran vid25 find v(vid) at=49.985n
meas tran diff26 find diff at=51.985n
meas tran vid26 find v(vid) at=51.985n
meas tran diff27 find diff at=53.985n
meas tran vid27 find v(vid) at=53.985n
meas tran diff28 find diff at=55.985n
meas tran vid28 find v(vid) at=55.985n
meas tran diff29 find diff at=57.985n
meas tran vid29 find v(vid) at=57.985n
meas tran diff30 find diff at=59.985n
meas tran vid30 find v(vid) at=59.985n
meas tran diff31 find diff at=61.985n
meas tran vid31 find v(vid) at=61.985n
meas tran diff32 find diff at=63.985n
meas tran vid32 find v(vid) at=63.985n
meas tran diff33 find diff at=65.985n
meas tran vid33 find v(vid) at=65.985n
meas tran diff34 find diff at=67.985n
meas tran vid34 find v(vid) at=67.985n
meas tran diff35 find diff at=69.985n
meas tran vid35 find v(vid) at=69.985n
meas tran diff36 find diff at=71.985n
meas tran vid36 find v(vid) at=71.985n
meas tran diff37 find diff at=73.985n
meas tran vid37 find v(vid) at=73.985n
meas tran diff38 find diff at=75.985n
meas tran vid38 find v(vid) at=75.985n
meas tran diff39 find diff at=77.985n
meas tran vid39 find v(vid) at=77.985n
meas tran diff40 find diff at=79.985n
meas tran vid40 find v(vid) at=79.985n
meas tran diff41 find diff at=81.985n
meas tran vid41 find v(vid) at=81.985n
.endc
.end
