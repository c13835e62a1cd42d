* Nets split into pieces as an RC extraction writes them
.subckt strongarm clk inp inn outp outn vdd vss
X0 vdd__a clk__b p__c vdd__w sg13_lv_pmos w=0.5u l=0.13u
X1 p clk vdd__d vdd__w sg13_lv_pmos w=0.5u l=0.13u
X2 tp__e inp x vdd__w sg13_lv_pmos w=0.6u l=0.13u
X3 vdd__f vdd__g vdd__f vdd__w sg13_lv_pmos w=0.6u l=0.13u
X4 tail__h inp p__c vss sg13_lv_nmos w=2u l=0.26u
X5 vss clk tail__h vss sg13_lv_nmos w=2u l=0.13u
R0 vdd vdd__a 10
R1 vdd__a vdd__d 10
R2 p p__c 5
C0 vdd__a p__c 1f
C1 p vss 2f
C2 vdd__d vdd__f 0.5f
.ends
