source, shunt and termination of 50 ohm on one node
Vsource drive 0 dc 0 ac 1
Rsource drive out 50
Rshunt out 0 50  ; the amplifier's noise, equal to the source's at 290 K
Rload out 0 50
.temp 16.85

* Source at 350 K through dtemp: an instance temp= on a resistor sets another noise temperature in ngspice 45.
.control
set num_threads=1
set sqrnoise
set filetype=ascii
noise v(out) Vsource lin 3 1e9 6e9 1
setplot noise1
write matched_noise_290k.raw
alter Rsource dtemp=60
noise v(out) Vsource lin 3 1e9 6e9 1
setplot noise3
write matched_noise_350k.raw
unset sqrnoise
noise v(out) Vsource lin 3 1e9 6e9 1
setplot noise5
write matched_noise_350k_density.raw
.endc
.end
