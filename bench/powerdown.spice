Krevo power-down current
.include $ROOT/netlist/krevo_bias.spice
.include $ROOT/bench/krevo_tb.spice
* Gear at the default reltol, as in the wakeup bench
.option method=gear

Vsup vsup 0 {vdd}
Vddd vddd 0 {vddd}

* Four entries into deep power-down, each followed by 4 us of settling:
* from the enabled state (pd_n falls at 4 us), from a wake aborted 80 ns after
* release (9 us), from test mode with test_en left high (pd_n falls at 18 us),
* and from standby (standby falls at 28 us, after 3 us of standby entered
* from the enabled state at 25 us).
Vpdn pdn_in 0 pwl(0 0 0.5u 0 0.5002u {vddd} 4u {vddd} 4.0002u 0
+ 9u 0 9.0002u {vddd} 9.08u {vddd} 9.0802u 0
+ 14.5u 0 14.5002u {vddd} 18u {vddd} 18.0002u 0
+ 23u 0 23.0002u {vddd} 25u {vddd} 25.0002u 0)
Vsb sb_in 0 pwl(0 0 23u 0 23.0002u {vddd} 28u {vddd} 28.0002u 0)
Vten ten_in 0 pwl(0 0 14u 0 14.0002u {vddd} 23u {vddd} 23.0002u 0)
Vt4 t4 0 {vddd}
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0

Xtb vsup vddd pdn_in sb_in t4 t3 t2 t1 t0 ten_in krevo_tb

.control
save i(v.xtb.xfix.vidd)
tran 2n 32u 0 20n
meas tran enabled avg i(v.xtb.xfix.vidd) from=8u to=9u
meas tran aborted avg i(v.xtb.xfix.vidd) from=13u to=14u
meas tran test avg i(v.xtb.xfix.vidd) from=22u to=23u
meas tran deep avg i(v.xtb.xfix.vidd) from=31u to=32u
meas tran active avg i(v.xtb.xfix.vidd) from=3u to=4u
meas tran standby avg i(v.xtb.xfix.vidd) from=27u to=28u
let idd_enabled_ua = enabled*1e6
let idd_aborted_ua = aborted*1e6
let idd_test_ua = test*1e6
let idd_deep_ua = deep*1e6
let idd_active_ua = active*1e6
let idd_standby_ua = standby*1e6
print idd_active_ua idd_standby_ua idd_enabled_ua idd_aborted_ua idd_test_ua idd_deep_ua
compose entries values ($&idd_enabled_ua) ($&idd_aborted_ua) ($&idd_test_ua) ($&idd_deep_ua)
let idd_ua = vecmax(entries)
print idd_ua
.endc
.end
