StrongARM comparator, ten 500 MHz cycles of the extracted netlist at ss_1v08_m40 (run-time probe)
* Planning measurement for the CI budget, not a signoff bench. The decisions alternate
* between +1 mV and -1 mV at 0.6 V common mode.

.lib cornerMOSlv.lib mos_ss
.include ../signoff/strongarm/netlists/strongarm.spice
.temp -40
.param vsupply = 1.08

vdd vdd 0 {vsupply}
vss vss 0 0
vclk clk 0 pulse(0 {vsupply} 1n 30p 30p 970p 2n)
vinp inp 0 pulse(0.6005 0.5995 0.5n 30p 30p 1.97n 4n)
vinn inn 0 pulse(0.5995 0.6005 0.5n 30p 30p 1.97n 4n)
xdut clk inp inn outp outn vdd vss strongarm
cp outp 0 5f
cn outn 0 5f

.control
set num_threads=1
tran 2p 21n
meas tran outp_last find v(outp) at=19.95n
meas tran outn_last find v(outn) at=19.95n
meas tran outp_ninth find v(outp) at=17.95n
meas tran outn_ninth find v(outn) at=17.95n
.endc
.end
