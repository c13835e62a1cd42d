* track measurement: a capacitor line that lost its value
.subckt case clk vdd vss
Cw0 p__n1 clk__t2 1.5f
Cw1 p clk
Cw2 p__t1 vss 3f
.ends
