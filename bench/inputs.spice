Krevo input stages static current
.option method=gear reltol=1e-4

Vsup vsup 0 {vdd}
Vidd vsup vdd 0

* pd_n and test_en at vddd levels: both low, test_en left high in
* power-down, then enabled with test_en high and with it low
Vpdn pd_n 0 pwl(0 0 4u 0 4.0002u {vddd})
Vten test_en 0 pwl(0 0 2u 0 2.0002u {vddd} 6u {vddd} 6.0002u 0)

Xinputs vdd 0 pd_n test_en pd pd_b ten ten_b krevo_inputs

.control
save i(vidd) v(vdd) v(pd) v(pd_b) v(ten) v(ten_b)
tran 2n 8u
meas tran off_low avg i(vidd) from=1.5u to=2u
meas tran off_test avg i(vidd) from=3.5u to=4u
meas tran on_test avg i(vidd) from=5.5u to=6u
meas tran on_low avg i(vidd) from=7.5u to=8u

* current drawn with pd_n low, in nA, and while enabled, in uA
let off_low_na = off_low*1e9
let off_test_na = off_test*1e9
compose off values ($&off_low_na) ($&off_test_na)
let off_na = vecmax(off)
let on_test_ua = on_test*1e6
let on_low_ua = on_low*1e6
print off_low_na off_test_na off_na on_test_ua on_low_ua

* worst distance of an output from its rail, in mV, in each state
meas tran pd_off find v(pd) at=2u
meas tran pdb_off find v(pd_b) at=2u
meas tran ten_off find v(ten) at=4u
meas tran tenb_off find v(ten_b) at=4u
meas tran pd_on find v(pd) at=6u
meas tran pdb_on find v(pd_b) at=6u
meas tran ten_on find v(ten) at=6u
meas tran tenb_on find v(ten_b) at=6u
meas tran ten_idle find v(ten) at=8u
meas tran tenb_idle find v(ten_b) at=8u
meas tran supply find v(vdd) at=1u
compose misses values (supply-pd_off) (pdb_off) (ten_off) (supply-tenb_off) (pd_on) (supply-pdb_on) (supply-ten_on) (tenb_on) (ten_idle) (supply-tenb_idle)
let level_mv = vecmax(abs(misses))*1e3
print level_mv
.endc
.end
