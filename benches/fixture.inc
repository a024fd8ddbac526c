* The IP sits between vdd and vss on the chip. The board's ground is 0. The detector is on the same
* chip, so the output port and its load return on vss, and only the source's return crosses the
* package ground. A bench sets termination to one of the four below before or after including this.
.param ports=1 terminated=2 driven=3 package=4
.param lbond=1n lgnd=0.1n
.param ramp=10u release={ramp+1u}
.param source_dtemp=0

* SUPPLY THROUGH THE BOND WIRE
* Both wires carry 0.2 ohm per nH, so the 0.1 nH ground return has 0.02 ohm. The floor of
* 1 uohm keeps each resistor legal when a sweep sets its wire to 0 nH.
Vsup vsup 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Lbond vsup vbond {lbond}
Rbond vbond vdd {max(0.2e9*lbond, 1u)}

* GROUND RETURN
Lgnd vss vgnd {lgnd}
Rgnd vgnd 0 {max(0.2e9*lgnd, 1u)}

* DETECTOR
Cdet rfout vss 150f

* TERMINATIONS
* driven: the bench puts its waveform between src and the board. source_dtemp holds the source
* resistor away from the corner's temperature (the noise bench's 290 K source).
* package: a test chip with both ports on the board, so the load current shares the ground return
* with the source. It characterises the ground a test fixture may have, never the IP in use.
.if (termination == ports)
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout vss dc 0 ac 0 portnum 2 z0 50
.elseif (termination == terminated)
Rsource rfin 0 50
Rload rfout vss 50
.elseif (termination == driven)
Rsource src rfin 50 dtemp={source_dtemp}
Rload rfout vss 50
.elseif (termination == package)
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50
.endif
