* UWB pulse through the whole IP, from power-up at the reset code
.include spice/lna_ind.spice
.include spice/lna_rf.spice
.include spice/kobuwb_lna.spice
.include benches/uwb_pulse.inc

* SUPPLY THROUGH THE BOND WIRE
Vsup vsup 0 pwl(0 0 10u {vdd})
Lbond vsup vbond 1n
Rbond vbond vdd 0.2

* HOST LINES THROUGH 100 OHM DRIVERS
* RST_N is held low over the supply ramp and released 1 us after it. Its 10 ns edge is a raised
* cosine, because a straight edge stopped the transient at the replica at slow_cold.
Vrst rst_drive 0 pwl(0 0 11u 0 1.100125e-05 {0.038060*vdd} 1.100250e-05 {0.146447*vdd}
+ 1.100375e-05 {0.308658*vdd} 1.100500e-05 {0.500000*vdd} 1.100625e-05 {0.691342*vdd}
+ 1.100750e-05 {0.853553*vdd} 1.100875e-05 {0.961940*vdd} 1.101000e-05 {vdd})
Rrst rst_drive rst_n 100
Vsck sck_drive 0 0
Rsck sck_drive sck 100
Vsdi sdi_drive 0 0
Rsdi sdi_drive sdi 100
Vle le_drive 0 0
Rle le_drive le 100

* IP AT THE RESET CODE
Xdut vdd 0 rfin rfout rst_n sck sdi le kobuwb_lna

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
