* wiring check hand case, with nodes named as Magic names them
.subckt case clk outp outn vdd vss
X0 p__a_n542_810t1 clk__label2xt1 tail__a_n636_810t8 vss sg13_lv_nmos w=2u l=0.13u
R0 p__a_n542_810n1 p__a_n542_810t1 12.5
Cw0 p__a_n542_810n1 clk__label2xn0 1.5f
Cw1 P q__a_n542_1818n0 500a
Cw2 p__a_n542_810t1 vss 0.002p
Cw3 clk__label2xn0 vdd 6e-16
Cw4 outp__label4xn1 outp__label4xt6 0.7f
Cw5 q__a_n542_1818t3 outn__label3xn1 1.2E-15
Cw6 outn__label3xt0 vss 800a
cw7 tail__a_n636_810n2 vss 0.1f
Cw8 tail__a_n636_810t8 clk__label2xt1 0.2fF
.ends
