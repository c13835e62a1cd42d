# Calibration points of the joint bound with no wiring, for python3 -m designs.strongarm.study.joint
# simulate. Sizes are finger width (um), units of two fingers and gate length (um). sa_out_fast and
# sa_out_lean are the two plain StrongARMs of the runs outside the project, with their resets read
# as total widths of 0.3 and 0.5 um.

[point.sa_out_fast]
candidate = "sa"
[point.sa_out_fast.sizes]
input = [4.75, 4, 0.2]
tail = [2.0, 1, 0.13]
latch_n = [1.0, 1, 0.26]
latch_p = [0.5, 1, 0.13]
reset_pq = [0.15, 1, 0.13]
reset_out = [0.25, 1, 0.13]

[point.sa_out_lean]
candidate = "sa"
[point.sa_out_lean.sizes]
input = [4.85, 2, 0.2]
tail = [0.5, 1, 0.13]
latch_n = [0.5, 1, 0.26]
latch_p = [0.5, 1, 0.26]
reset_pq = [0.15, 1, 0.13]
reset_out = [0.25, 1, 0.13]

[point.sa_l13]
candidate = "sa"
[point.sa_l13.sizes]
input = [2.9, 4, 0.13]
tail = [1.0, 2, 0.13]
latch_n = [1.0, 2, 0.13]
latch_p = [0.8, 2, 0.13]
reset_pq = [0.5, 1, 0.13]
reset_out = [0.8, 1, 0.13]

[point.sa_l18]
candidate = "sa"
[point.sa_l18.sizes]
input = [2.45, 4, 0.18]
tail = [1.0, 2, 0.13]
latch_n = [1.0, 2, 0.26]
latch_p = [0.5, 1, 0.13]
reset_pq = [0.25, 1, 0.13]
reset_out = [0.5, 1, 0.13]

[point.sa_l26]
candidate = "sa"
[point.sa_l26.sizes]
input = [1.45, 4, 0.26]
tail = [1.0, 1, 0.13]
latch_n = [1.0, 2, 0.26]
latch_p = [0.5, 2, 0.13]
reset_pq = [0.3, 1, 0.13]
reset_out = [0.5, 1, 0.13]

[point.sa_l40]
candidate = "sa"
[point.sa_l40.sizes]
input = [1.25, 4, 0.4]
tail = [0.5, 1, 0.13]
latch_n = [0.5, 2, 0.26]
latch_p = [0.5, 1, 0.26]
reset_pq = [0.15, 1, 0.13]
reset_out = [0.25, 1, 0.13]

[point.sa_l40_strong]
candidate = "sa"
[point.sa_l40_strong.sizes]
input = [1.25, 4, 0.4]
tail = [2.0, 2, 0.13]
latch_n = [2.0, 2, 0.13]
latch_p = [1.2, 2, 0.13]
reset_pq = [0.5, 1, 0.13]
reset_out = [0.8, 1, 0.13]

[point.comp_l26]
candidate = "sa_comp"
[point.comp_l26.sizes]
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

[point.comp_l13_half]
candidate = "sa_comp"
[point.comp_l13_half.sizes]
input = [2.9, 4, 0.13]
tail = [2.0, 1, 0.13]
latch_n = [1.0, 2, 0.13]
latch_p = [0.5, 2, 0.13]
reset_pq = [0.3, 1, 0.13]
reset_out = [0.5, 1, 0.13]
clkb_n = [0.25, 1, 0.13]
clkb_p = [0.5, 1, 0.13]
ptail = [0.8, 1, 0.13]
pinput = [0.6, 2, 0.13]
preset = [0.25, 1, 0.13]
assist = [0.25, 1, 0.13]

[point.comp_l18]
candidate = "sa_comp"
[point.comp_l18.sizes]
input = [2.45, 4, 0.18]
tail = [2.0, 2, 0.13]
latch_n = [1.0, 2, 0.26]
latch_p = [0.5, 2, 0.26]
reset_pq = [0.25, 1, 0.13]
reset_out = [0.5, 1, 0.13]
clkb_n = [0.25, 2, 0.13]
clkb_p = [0.5, 2, 0.13]
ptail = [0.8, 2, 0.13]
pinput = [0.6, 4, 0.13]
preset = [0.5, 1, 0.13]
assist = [0.5, 1, 0.13]

[point.comp_l40_half]
candidate = "sa_comp"
[point.comp_l40_half.sizes]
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

[point.comp_out_fast]
candidate = "sa_comp"
[point.comp_out_fast.sizes]
input = [4.75, 4, 0.2]
tail = [2.0, 1, 0.13]
latch_n = [1.0, 1, 0.26]
latch_p = [0.5, 1, 0.13]
reset_pq = [0.15, 1, 0.13]
reset_out = [0.25, 1, 0.13]
clkb_n = [0.25, 2, 0.13]
clkb_p = [0.5, 2, 0.13]
ptail = [0.8, 2, 0.13]
pinput = [0.6, 4, 0.13]
preset = [0.5, 1, 0.13]
assist = [0.5, 1, 0.13]

# The sizings that the reach named for its delay and energy rows, with the factors fitted on the
# points above.
[point.reach_fastest]
candidate = "sa_comp"
[point.reach_fastest.sizes]
input = [7.5, 2, 0.26]
tail = [4.0, 1, 0.13]
latch_n = [2.0, 1, 0.26]
latch_p = [0.15, 1, 0.13]
reset_pq = [0.15, 1, 0.13]
reset_out = [0.15, 1, 0.13]
clkb_n = [0.15, 1, 0.13]
clkb_p = [0.15, 1, 0.13]
ptail = [0.15, 1, 0.13]
pinput = [0.15, 1, 0.13]
preset = [0.15, 1, 0.13]
assist = [0.15, 1, 0.13]

[point.reach_frugal]
candidate = "sa_comp"
[point.reach_frugal.sizes]
input = [0.95, 1, 0.6]
tail = [0.5, 1, 0.13]
latch_n = [0.5, 1, 0.26]
latch_p = [0.15, 1, 0.13]
reset_pq = [0.15, 1, 0.13]
reset_out = [0.15, 1, 0.13]
clkb_n = [0.25, 1, 0.13]
clkb_p = [0.5, 1, 0.13]
ptail = [0.8, 1, 0.13]
pinput = [0.6, 2, 0.13]
preset = [0.25, 1, 0.13]
assist = [0.25, 1, 0.13]
