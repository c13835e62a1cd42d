* track measurement: a capacitor value with a unit that is not a scale
.subckt case clk vdd vss
Cw0 p__n1 clk__t2 1.5f
Cw1 p clk 0.5x
.ends
