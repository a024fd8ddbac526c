* Benches connect the IP to vdd and vss on the chip side and return the 50 ohm source and load to 0.
.param lbond=1n lgnd=0.1n
.param ramp=10u release={ramp+1u}

* SUPPLY THROUGH THE BOND WIRE
* Both wires carry 0.2 ohm per nH, so the 0.1 nH ground return has 0.02 ohm. The floor of
* 1 uohm keeps each resistor legal when a sweep sets its wire to 0 nH.
Vsup vsup 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Lbond vsup vbond {lbond}
Rbond vbond vdd {max(0.2e9*lbond, 1u)}

* GROUND RETURN
Lgnd vss vgnd {lgnd}
Rgnd vgnd 0 {max(0.2e9*lgnd, 1u)}

* DETECTOR, ON THE CHIP SIDE
Cdet rfout vss 150f
