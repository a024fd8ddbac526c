* UWB pulse through the whole amplifier, from power-up at the reset code
.include spice/lna_ind.spice
.include spice/lna_rf.spice
.include benches/uwb_pulse.inc

* SUPPLY THROUGH THE BOND WIRE
Vsup vsup 0 pwl(0 0 10u {vdd})
Lbond vsup vbond 1n
Rbond vbond vdd 0.2

* AMPLIFIER AT CODE 16
Xdut vdd 0 rfin rfout 0 0 0 0 vdd lna_rf

* 50 OHM SOURCE, DETECTOR LOAD
Xsource src uwb_pulse
Rsource src rfin 50
Rload rfout 0 50
Cdet rfout 0 150f

.option method=gear reltol=1e-4
.control
save v(src) v(rfout)
tran 10n 20.004u 0
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata pulse.dat v(src) v(rfout)
.endc
.end
