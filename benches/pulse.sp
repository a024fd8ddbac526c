* UWB pulse through the whole IP, from power-up at the reset code
.include spice/lna_ind.spice
.include spice/lna_rf.spice
.include spice/kobuwb_lna.spice
.include benches/fixture.inc
.param termination={driven}
.include benches/host.inc
.include benches/uwb_pulse.inc

* IP AT THE RESET CODE
Xdut vdd vss rfin rfout rst_n sck sdi le kobuwb_lna

* PULSE INTO THE FIXTURE'S 50 OHM SOURCE
Xsource src uwb_pulse

.option method=gear reltol=1e-4
.control
save v(src) v(rfout) v(vss)
tran 10n 20.004u 0
set wr_singlescale
set wr_vecnames
option numdgt=9
let detector = v(rfout) - v(vss)
wrdata pulse.dat v(src) detector
.endc
.end
