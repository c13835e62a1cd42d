* track measurement: a capacitor between two nodes of one net
.subckt case clk vdd vss
Cw0 p__n1 clk__t2 1.5f
Cw1 p__n1 p__t3 0.5f
.ends
