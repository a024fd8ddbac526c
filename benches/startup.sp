* Start-up of the whole IP on slow and fast supply ramps from 0 V
.include spice/lna_ind.spice
.include spice/lna_rf.spice
.include spice/kobuwb_lna.spice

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

* IP AT THE RESET CODE, TERMINATED
Xdut vdd 0 rfin rfout rst_n sck sdi le kobuwb_lna
Rsource rfin 0 50
Rload rfout 0 50
Cdet rfout 0 150f

* Bench-only kick that drags the reference's PMOS gate down during the ramp, so the first run
* shows the conducting state whatever the start-up branch does. The extraction is flat and names
* that net xiref_gp, so the kick goes to both spellings, and the one a view lacks drives a lone node.
Ikick xdut.xrf.xcore.xiref.gp 0 pwl(0 0 1u 20u 10u 20u 11u 0)
Ikick_flat xdut.xrf.xcore.xiref_gp 0 pwl(0 0 1u 20u 10u 20u 11u 0)

.csparam vdd_final={vdd}
.option method=gear reltol=1e-4
.control
save @l.xdut.xrf.xl2.l1[i]
* core current, the eight Q1 collectors through L2
alias core_sum let core_ic = @l.xdut.xrf.xl2.l1[i]
set wr_singlescale
set wr_vecnames
option numdgt=9

* FORCED START
tran 10n 40u
core_sum
wrdata forced.dat core_ic

* 10 US RAMP
alter @ikick[pwl] = [ 0 0 1e-6 0 ]
alter @ikick_flat[pwl] = [ 0 0 1e-6 0 ]
tran 10n 40u
core_sum
wrdata ramp_10us.dat core_ic

* 1 MS RAMP, RST_N RELEASED 1 US AFTER IT
let ramp = vector(4)
let ramp[1] = 0
let ramp[2] = 1e-3
let ramp[3] = vdd_final
alter @vsup[pwl] = ramp
let reset = vector(20)
let reset[1] = 0
let reset[2] = 1.001e-3
let reset[3] = 0
let reset[4] = 1.0010012e-03
let reset[5] = 0.038060 * vdd_final
let reset[6] = 1.0010025e-03
let reset[7] = 0.146447 * vdd_final
let reset[8] = 1.0010037e-03
let reset[9] = 0.308658 * vdd_final
let reset[10] = 1.0010050e-03
let reset[11] = 0.500000 * vdd_final
let reset[12] = 1.0010062e-03
let reset[13] = 0.691342 * vdd_final
let reset[14] = 1.0010075e-03
let reset[15] = 0.853553 * vdd_final
let reset[16] = 1.0010087e-03
let reset[17] = 0.961940 * vdd_final
let reset[18] = 1.0010100e-03
let reset[19] = vdd_final
alter @vrst[pwl] = reset
tran 1u 1.03m
core_sum
wrdata ramp_1ms.dat core_ic
.endc
.end
