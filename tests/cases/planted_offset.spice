* StrongARM comparator with an input offset planted at the inp gate
* vplant holds the gate of the real cell (strongarm_core) planted volts below inp, so the
* decision turns at inp - inn = planted. planted has no default, so a deck that does not set
* it stops at the undefined parameter.
.include strongarm_core.spice

.subckt strongarm clk inp inn outp outn vdd vss
vplant inp gate {planted}
xcore clk gate inn outp outn vdd vss strongarm_core
.ends
