[[point]]
name = "base"
tail = [2.4, 2]
input = [3.85, 4]
latch_n = [2.0, 2]
latch_p = [1.2, 2]
reset_pq = [1.0, 1]
reset_out = [1.0, 1]

[[point]]
name = "wide_input"
tail = [2.4, 2]
input = [2.5, 6]
latch_n = [2.0, 2]
latch_p = [1.2, 2]
reset_pq = [1.0, 1]
reset_out = [1.0, 1]
