Krevo PTAT output leaf
.option method=gear reltol=1e-4

Vsup vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})

* the loop resistor's rail end through an ammeter, as in the split top
Vloop vdd vr 0

* enabled: plain and deep power-down both low
Vpd pd 0 dc 0 pwl(0 0 1 0)
Vpdb pd_b 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
Vpdd pdd 0 dc 0 pwl(0 0 1 0)
Vpddb pdd_b 0 dc {vdd} pwl(0 {vdd} 1 {vdd})

Xptat vdd 0 vr vpt vnt iptat pd pd_b pdd pdd_b krevo_ptat

* the start-up cell as the top places it, its injector through an ammeter
Xptstart vdd 0 inj vnt pdd krevo_startup
Vinj inj vpt 0

* output held at 0.5 V behind 1 kOhm, with 2 pF at the pin
Vout iptat load 0
Cload load 0 2p
Rhold load hold 1k
Vhold hold 0 0.5

.control
save v(vdd) i(vout) i(vloop) i(vinj) i(vsup)

* move the supply over its range at the corner's own temperature. Each
* figure is kept in a variable, since every op starts a new plot.
op
let value = v(vdd)
set vdd_v = "$&value"
let value = -i(vout)*1e6
set corner = "$&value"
alter vsup dc=1.08
op
let value = -i(vout)*1e6
set low = "$&value"
alter vsup dc=1.32
op
let value = -i(vout)*1e6
set high = "$&value"
alter vsup dc=$vdd_v

* enter standby, then deep power-down, and read what is left
alter vpd dc=$vdd_v
alter vpdb dc=0
op
let value = abs(i(vout))*1e9
set standby_iptat = "$&value"
let value = -i(vsup)*1e6
set standby = "$&value"
alter vpdd dc=$vdd_v
alter vpddb dc=0
op
let value = abs(i(vout))*1e9
set deep_iptat = "$&value"
let value = -i(vsup)*1e9
set deep = "$&value"
alter vpd dc=0
alter vpdb dc=$vdd_v
alter vpdd dc=0
alter vpddb dc=$vdd_v

* wake from standby with the loop running: pd falls at 2 us. The wake time
* is the last moment iptat lies outside 1% of its final value. ngspice
* starts a transient from the dc values, so each case sets them to its
* waveforms' first points.
alter vpd dc=$vdd_v
alter vpdb dc=0
alter @vpd[pwl] = [ 0 $vdd_v 2u $vdd_v 2.001u 0 ]
alter @vpdb[pwl] = [ 0 0 2u 0 2.001u $vdd_v ]
tran 1n 4u 0 2n
let sink = -i(vout)
meas tran standby_final avg sink from=3.8u to=4u
let late = time * (abs(sink - standby_final) gt 0.01 * standby_final) * (time gt 2u)
let value = (vecmax(late) - 2u) * 1e9
set standby_wake = "$&value"

* wake from deep power-down: pdd and pd fall together and the start-up
* injector starts the loop
alter vpdd dc=$vdd_v
alter vpddb dc=0
alter @vpdd[pwl] = [ 0 $vdd_v 2u $vdd_v 2.001u 0 ]
alter @vpddb[pwl] = [ 0 0 2u 0 2.001u $vdd_v ]
tran 1n 4u 0 2n
let sink = -i(vout)
meas tran cold_final avg sink from=3.8u to=4u
let late = time * (abs(sink - cold_final) gt 0.01 * cold_final) * (time gt 2u)
let value = (vecmax(late) - 2u) * 1e9
set cold_wake = "$&value"

* ramp the supply from 0 in 1 us and in 1 ms with both power-downs low,
* the inverted inputs following the supply, and read the loop and the
* injector once the ramp is over
alter vpd dc=0
alter vpdd dc=0
alter vsup dc=0
alter vpdb dc=0
alter vpddb dc=0
alter @vpd[pwl] = [ 0 0 1 0 ]
alter @vpdd[pwl] = [ 0 0 1 0 ]
alter @vsup[pwl] = [ 0 0 1u $vdd_v 1 $vdd_v ]
alter @vpdb[pwl] = [ 0 0 1u $vdd_v 1 $vdd_v ]
alter @vpddb[pwl] = [ 0 0 1u $vdd_v 1 $vdd_v ]
tran 2n 8u 0 5n
meas tran us_loop avg i(vloop) from=7u to=8u
meas tran us_injector avg i(vinj) from=7u to=8u
let value = us_loop * 1e6
set ramp_us_loop = "$&value"
let value = abs(us_injector) * 1e9
set ramp_us_injector = "$&value"
alter @vsup[pwl] = [ 0 0 1m $vdd_v 1 $vdd_v ]
alter @vpdb[pwl] = [ 0 0 1m $vdd_v 1 $vdd_v ]
alter @vpddb[pwl] = [ 0 0 1m $vdd_v 1 $vdd_v ]
tran 100n 1.1m 0 500n
meas tran ms_loop avg i(vloop) from=1.09m to=1.1m
meas tran ms_injector avg i(vinj) from=1.09m to=1.1m
let value = ms_loop * 1e6
set ramp_ms_loop = "$&value"
let value = abs(ms_injector) * 1e9
set ramp_ms_injector = "$&value"
alter vsup dc=$vdd_v
alter vpdb dc=$vdd_v
alter vpddb dc=$vdd_v

* sweep the temperature at the corner's supply, ending at 27 C
option temp=-40
op
let value = -i(vout)*1e6
set cold = "$&value"
option temp=85
op
let value = -i(vout)*1e6
set hot = "$&value"
option temp=27
op

* print the figures
let ptat_ua = -i(vout)*1e6
let loop_ua = i(vloop)*1e6
let supply_ua = -i(vsup)*1e6
let injector_na = abs(i(vinj))*1e9
let cold_ua = $cold
let hot_ua = $hot
let slope = hot_ua/cold_ua
let corner_ua = $corner
let supply_pct = abs($high - $low)/corner_ua*100
let standby_iptat_na = $standby_iptat
let standby_ua = $standby
let deep_iptat_na = $deep_iptat
let deep_na = $deep
print ptat_ua cold_ua hot_ua slope loop_ua supply_ua injector_na
print corner_ua supply_pct standby_iptat_na standby_ua deep_iptat_na deep_na
let standby_wake_ns = $standby_wake
let cold_wake_ns = $cold_wake
let ramp_us_loop_ua = $ramp_us_loop
let ramp_us_injector_na = $ramp_us_injector
let ramp_ms_loop_ua = $ramp_ms_loop
let ramp_ms_injector_na = $ramp_ms_injector
print standby_wake_ns cold_wake_ns ramp_us_loop_ua ramp_us_injector_na ramp_ms_loop_ua ramp_ms_injector_na
.endc
.end
