# A wired point whose wiring names a node the plain StrongARM does not have.
[point.sa_with_x]
candidate = "sa"
[point.sa_with_x.sizes]
input = [1.45, 4, 0.26]
tail = [1.0, 1, 0.13]
latch_n = [1.0, 2, 0.26]
latch_p = [0.5, 2, 0.13]
reset_pq = [0.3, 1, 0.13]
reset_out = [0.5, 1, 0.13]
[point.sa_with_x.wiring_ff]
P = 8.0
X = 9.5
