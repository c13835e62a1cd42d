# The three points of the topology study's first run that the phase probes hold the sized
# models against, with the sizes of that run (finger width um, units of two fingers, L um).

[point.sa_l26_n15]
candidate = "sa"
wiring = "none"
[point.sa_l26_n15.sizes]
tail = [2.0, 2, 0.13]
latch_n = [1.5, 2, 0.13]
latch_p = [1.2, 2, 0.13]
reset_pq = [0.5, 1, 0.13]
reset_out = [0.8, 1, 0.13]
input = [1.9, 4, 0.26]

[point.comp_strong]
candidate = "sa_comp"
wiring = "none"
[point.comp_strong.sizes]
tail = [2.0, 2, 0.13]
latch_n = [1.5, 2, 0.13]
latch_p = [1.2, 2, 0.13]
reset_pq = [0.5, 1, 0.13]
reset_out = [0.8, 1, 0.13]
input = [1.9, 4, 0.26]
clkb_n = [1.0, 1, 0.13]
clkb_p = [2.0, 1, 0.13]
ptail = [2.0, 4, 0.13]
pinput = [2.0, 4, 0.13]
preset = [0.5, 1, 0.13]
assist = [1.0, 2, 0.13]

[point.dt]
candidate = "dt"
wiring = "none"
[point.dt.sizes]
tail = [2.0, 2, 0.13]
input = [3.85, 4, 0.13]
reset_f = [0.5, 1, 0.13]
tail2 = [2.0, 2, 0.13]
latch_p = [1.0, 2, 0.13]
latch_n = [1.0, 2, 0.13]
release = [1.0, 2, 0.13]
out_n = [0.5, 1, 0.13]
out_p = [1.0, 1, 0.13]
clkb_n = [1.0, 1, 0.13]
clkb_p = [2.0, 1, 0.13]
