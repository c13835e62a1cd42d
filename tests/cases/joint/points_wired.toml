# Calibration points of the joint bound with about half of part 3's extracted wiring on each node,
# in fF to vss, for python3 -m designs.strongarm.study.joint simulate.

[point.sa_l26_wired]
candidate = "sa"
[point.sa_l26_wired.sizes]
input = [1.45, 4, 0.26]
tail = [1.0, 1, 0.13]
latch_n = [1.0, 2, 0.26]
latch_p = [0.5, 2, 0.13]
reset_pq = [0.3, 1, 0.13]
reset_out = [0.5, 1, 0.13]
[point.sa_l26_wired.wiring_ff]
P = 8
Q = 8
outp = 6.8
outn = 6.8
clk = 6.1
tail = 8.5

[point.sa_out_fast_wired]
candidate = "sa"
[point.sa_out_fast_wired.sizes]
input = [4.75, 4, 0.2]
tail = [2.0, 1, 0.13]
latch_n = [1.0, 1, 0.26]
latch_p = [0.5, 1, 0.13]
reset_pq = [0.15, 1, 0.13]
reset_out = [0.25, 1, 0.13]
[point.sa_out_fast_wired.wiring_ff]
P = 8
Q = 8
outp = 6.8
outn = 6.8
clk = 6.1
tail = 8.5

[point.comp_l26_wired]
candidate = "sa_comp"
[point.comp_l26_wired.sizes]
input = [1.45, 4, 0.26]
tail = [1.0, 2, 0.13]
latch_n = [1.0, 2, 0.26]
latch_p = [0.8, 2, 0.13]
reset_pq = [0.5, 1, 0.13]
reset_out = [0.8, 1, 0.13]
clkb_n = [0.25, 2, 0.13]
clkb_p = [0.5, 2, 0.13]
ptail = [0.8, 2, 0.13]
pinput = [0.6, 4, 0.13]
preset = [0.5, 1, 0.13]
assist = [0.5, 1, 0.13]
[point.comp_l26_wired.wiring_ff]
P = 8
Q = 8
outp = 6.8
outn = 6.8
clk = 6.1
tail = 8.5
X = 9.5
Y = 9.4
clkb = 7.8
tp = 4.7

[point.comp_l40_half_wired]
candidate = "sa_comp"
[point.comp_l40_half_wired.sizes]
input = [1.25, 4, 0.4]
tail = [0.5, 2, 0.13]
latch_n = [0.5, 2, 0.26]
latch_p = [0.5, 1, 0.26]
reset_pq = [0.15, 1, 0.13]
reset_out = [0.25, 1, 0.13]
clkb_n = [0.25, 1, 0.13]
clkb_p = [0.5, 1, 0.13]
ptail = [0.8, 1, 0.13]
pinput = [0.6, 2, 0.13]
preset = [0.25, 1, 0.13]
assist = [0.25, 1, 0.13]
[point.comp_l40_half_wired.wiring_ff]
P = 8
Q = 8
outp = 6.8
outn = 6.8
clk = 6.1
tail = 8.5
X = 9.5
Y = 9.4
clkb = 7.8
tp = 4.7
