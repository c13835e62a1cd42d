Resistive divider for the runner's own checks
v1 a 0 1.2
r1 a b 1k
r2 b 0 1k
c1 b 0 1p

.control
tran 10p 1n
meas tran half find v(b) at=0.5n
.endc
.end
