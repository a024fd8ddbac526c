* Start-up of the whole IP on slow and fast supply ramps from 0 V
.include spice/lna_ind.spice
.include spice/lna_rf.spice
.include spice/kobuwb_lna.spice
.include benches/fixture.inc
.param termination={terminated}
.include benches/host.inc

* IP AT THE RESET CODE
Xdut vdd vss rfin rfout rst_n sck sdi le kobuwb_lna

* Bench-only kick that drags the reference's PMOS gate line down during the ramp, so the first run
* shows the conducting state whatever the start-up branch does. The line is a net of lna_core, so
* the schematic and the flat extraction spell it alike.
Ikick xdut.xrf.xcore.iref_gate 0 pwl(0 0 1u 20u 9u 20u 10u 0)

.option method=gear reltol=1e-4
.control
save @l.xdut.xrf.xl2.l1[i] v(xdut.xrf.xcore.iref_gate)
* core current, the Q1 collectors through L2
alias core_sum let core_ic = @l.xdut.xrf.xl2.l1[i]
set wr_singlescale
set wr_vecnames
option numdgt=9

* FORCED START
* The gate line follows the supply up to its conducting-state level. A kick into a lone node holds
* that node far below 0 V and then at 0 V, so this measure fails and the run with it.
tran 10n 40u
meas tran gate_line_up when v(xdut.xrf.xcore.iref_gate)=0.3 rise=1
let kick_checked = gate_line_up
core_sum
wrdata forced.dat core_ic

* 10 US RAMP
alter @ikick[pwl] = [ 0 0 1e-6 0 ]
tran 10n 40u
core_sum
wrdata ramp_10us.dat core_ic

* 1 MS RAMP, RST_N RELEASED 1 US AFTER IT
alterparam ramp=1m
reset
alter @ikick[pwl] = [ 0 0 1e-6 0 ]
tran 1u 1.03m
core_sum
wrdata ramp_1ms.dat core_ic
.endc
.end
