* Start-up of the whole amplifier on slow and fast supply ramps from 0 V
.include spice/lna_ind.spice
.include spice/lna_rf.spice

* SUPPLY THROUGH THE BOND WIRE
Vsup vsup 0 pwl(0 0 10u {vdd})
Lbond vsup vbond 1n
Rbond vbond vdd 0.2

* AMPLIFIER AT CODE 16, TERMINATED
Xdut vdd 0 rfin rfout 0 0 0 0 vdd lna_rf
Rsource rfin 0 50
Rload rfout 0 50
Cdet rfout 0 150f

* Bench-only kick that drags the reference's PMOS gate down during the ramp, so the first run
* shows the conducting state whatever the start-up branch does.
Ikick xdut.xcore.xiref.gp 0 pwl(0 0 1u 20u 10u 20u 11u 0)

.csparam vdd_final={vdd}
.option method=gear reltol=1e-4
.control
save @l.xdut.xl2.l1[i]
* core current, the eight Q1 collectors through L2
alias core_sum let core_ic = @l.xdut.xl2.l1[i]
set wr_singlescale
set wr_vecnames
option numdgt=9

* FORCED START
tran 10n 40u
core_sum
wrdata forced.dat core_ic

* 10 US RAMP
alter @ikick[pwl] = [ 0 0 1e-6 0 ]
tran 10n 40u
core_sum
wrdata ramp_10us.dat core_ic

* 1 MS RAMP
let ramp = vector(4)
let ramp[1] = 0
let ramp[2] = 1e-3
let ramp[3] = vdd_final
alter @vsup[pwl] = ramp
tran 1u 1.03m
core_sum
wrdata ramp_1ms.dat core_ic
.endc
.end
