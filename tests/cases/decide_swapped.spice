* StrongARM comparator with outp and outn swapped at its ports, a planted fault for the decide bench
.include strongarm_core.spice

.subckt strongarm clk inp inn outp outn vdd vss
xcore clk inp inn outn outp vdd vss strongarm_core
.ends
