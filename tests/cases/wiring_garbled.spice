* wiring check case: a capacitor line that lost its value
.subckt case clk vss
Cw0 p__a_n542_810n1 clk__label2xn0 1.5f
Cw1 p clk
Cw2 p__a_n542_810t1 vss 2f
.ends
