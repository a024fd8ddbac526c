* S21 of the drawn core at the reset code, with its inductors as lumped models off the core
.include spice/lna_ind.spice
.include benches/fixture.inc
.param termination={ports}

* CORE AT CODE 16 (TRIM4 HIGH) WITH L2 AND LF
Xcore vdd vss rfin rfout vss vss vss vss vdd coll lf_a lf_b lna_core
XL2 vdd coll vss lna_ind l=4n
XLf lf_a lf_b vss lna_ind l=3n

.option method=gear reltol=1e-4
.control
set num_threads=1
save i(vsup)

* Settle from the ramp, then check that the operating point lands on the settled state,
* since a failed operating point silently becomes a transient one.
tran 10n 20u 0
meas tran idd_early avg i(vsup) from=18u to=19u
meas tran idd_tran avg i(vsup) from=19u to=20u
let settle_err = abs(idd_early - idd_tran) / abs(idd_tran)
op
let idd_ma = -1e3 * tran1.idd_tran
let op_err = abs(i(vsup) - tran1.idd_tran) / abs(tran1.idd_tran)
let settle_err = tran1.settle_err
print idd_ma settle_err op_err

* The figure is printed only from a settled, agreeing operating point.
if settle_err < 1e-3 and op_err < 0.01
  delete all
  sp lin 59 3.1g 6g 0
  let s21_db = db(S_2_1)
  let s21_min_db = vecmin(s21_db)
  print s21_min_db
else
  echo "core bench: the operating point is not the settled state"
end
.endc
.end
