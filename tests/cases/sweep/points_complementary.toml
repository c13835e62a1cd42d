[[point]]
name = "base"
tail = [2.0, 2, 0.13]
input = [2.5, 4, 0.26]
latch_n = [1.0, 2, 0.26]
latch_p = [0.8, 2, 0.13]
reset_pq = [0.5, 1, 0.13]
reset_out = [0.8, 1, 0.13]
clkb_n = [0.25, 2, 0.13]
clkb_p = [0.5, 2, 0.13]
ptail = [1.0, 2, 0.13]
pinput = [0.8, 4, 0.13]
preset = [0.5, 1, 0.13]
assist = [1.0, 1, 0.13]

[[point]]
name = "wide_input"
tail = [2.0, 2, 0.13]
input = [2.5, 6, 0.26]
latch_n = [1.0, 2, 0.26]
latch_p = [0.8, 2, 0.13]
reset_pq = [0.5, 1, 0.13]
reset_out = [0.8, 1, 0.13]
clkb_n = [0.25, 2, 0.13]
clkb_p = [0.5, 2, 0.13]
ptail = [1.0, 2, 0.13]
pinput = [0.8, 4, 0.13]
preset = [0.5, 1, 0.13]
assist = [1.0, 1, 0.13]
