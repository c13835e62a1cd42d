* hand case of the track measurement: P and clk, with nodes named as Magic names them
.subckt case clk vdd vss
Cw0 p__n1 clk__t2 1.5f
Cw1 p clk 0.5f
Cw2 p__t1 vss 3f
Cw3 clk vdd 0.6e-15
Cw4 p__t4 vdd 1000a
Cw5 clk__n3 0 0.4f
.ends
