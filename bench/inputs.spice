Krevo input stages static current
.option method=gear reltol=1e-4

Vsup vsup 0 {vdd}
Vidd vsup vdd 0

* pd_n, standby and test_en at vddd levels: deep power-down with test_en
* low and then left high, standby, then enabled with test_en high and low
Vpdn pd_n 0 pwl(0 0 6u 0 6.0002u {vddd})
Vten test_en 0 pwl(0 0 2u 0 2.0002u {vddd} 8u {vddd} 8.0002u 0)
Vsb standby 0 pwl(0 0 4u 0 4.0002u {vddd})

Xinputs vdd 0 pd_n standby test_en pd pd_b pdd pdd_b ten ten_b krevo_inputs

.control
save i(vidd) v(vdd) v(pd) v(pd_b) v(pdd) v(pdd_b) v(ten) v(ten_b)
tran 2n 10u
meas tran off_low avg i(vidd) from=1.5u to=2u
meas tran off_test avg i(vidd) from=3.5u to=4u
meas tran standby_idd avg i(vidd) from=5.5u to=6u
meas tran on_test avg i(vidd) from=7.5u to=8u
meas tran on_low avg i(vidd) from=9.5u to=10u

* current drawn in deep power-down and in standby, in nA, and while
* enabled, in uA
let off_low_na = off_low*1e9
let off_test_na = off_test*1e9
compose off values ($&off_low_na) ($&off_test_na)
let off_na = vecmax(off)
let standby_na = standby_idd*1e9
let on_test_ua = on_test*1e6
let on_low_ua = on_low*1e6
print off_low_na off_test_na off_na standby_na on_test_ua on_low_ua

* worst distance of each output from its expected level, in mV, in each state
meas tran supply find v(vdd) at=1u
meas tran pd_deep find v(pd) at=2u
meas tran pd_b_deep find v(pd_b) at=2u
meas tran pdd_deep find v(pdd) at=2u
meas tran pdd_b_deep find v(pdd_b) at=2u
meas tran ten_deep find v(ten) at=2u
meas tran ten_b_deep find v(ten_b) at=2u
meas tran pd_deep_test find v(pd) at=4u
meas tran pd_b_deep_test find v(pd_b) at=4u
meas tran pdd_deep_test find v(pdd) at=4u
meas tran pdd_b_deep_test find v(pdd_b) at=4u
meas tran ten_deep_test find v(ten) at=4u
meas tran ten_b_deep_test find v(ten_b) at=4u
meas tran pd_standby find v(pd) at=6u
meas tran pd_b_standby find v(pd_b) at=6u
meas tran pdd_standby find v(pdd) at=6u
meas tran pdd_b_standby find v(pdd_b) at=6u
meas tran ten_standby find v(ten) at=6u
meas tran ten_b_standby find v(ten_b) at=6u
meas tran pd_on_test find v(pd) at=8u
meas tran pd_b_on_test find v(pd_b) at=8u
meas tran pdd_on_test find v(pdd) at=8u
meas tran pdd_b_on_test find v(pdd_b) at=8u
meas tran ten_on_test find v(ten) at=8u
meas tran ten_b_on_test find v(ten_b) at=8u
meas tran pd_on find v(pd) at=10u
meas tran pd_b_on find v(pd_b) at=10u
meas tran pdd_on find v(pdd) at=10u
meas tran pdd_b_on find v(pdd_b) at=10u
meas tran ten_on find v(ten) at=10u
meas tran ten_b_on find v(ten_b) at=10u
compose misses values (supply-pd_deep) (pd_b_deep) (supply-pdd_deep) (pdd_b_deep) (ten_deep) (supply-ten_b_deep) (supply-pd_deep_test) (pd_b_deep_test) (supply-pdd_deep_test) (pdd_b_deep_test) (ten_deep_test) (supply-ten_b_deep_test) (supply-pd_standby) (pd_b_standby) (pdd_standby) (supply-pdd_b_standby) (ten_standby) (supply-ten_b_standby) (pd_on_test) (supply-pd_b_on_test) (pdd_on_test) (supply-pdd_b_on_test) (supply-ten_on_test) (ten_b_on_test) (pd_on) (supply-pd_b_on) (pdd_on) (supply-pdd_b_on) (ten_on) (supply-ten_b_on)
let level_mv = vecmax(abs(misses))*1e3
print level_mv
.endc
.end
