* The clkb inverter charges and empties 100 fF on clkb, and the output resets load clk
.subckt strongarm clk inp inn outp outn vdd vss
XMC1_0 clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMC2_0 clkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM9_0 outn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM10_0 outp clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Cw_clkb clkb vss 100f
.ends
