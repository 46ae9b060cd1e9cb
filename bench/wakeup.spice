Krevo wake-up from power-down
.include $ROOT/netlist/krevo_bias.spice
.include $ROOT/bench/krevo_tb.spice
.option method=gear reltol=1e-4

Vsup vsup 0 {vdd}
Vddd vddd 0 {vddd}

* settled power-down, then pd_n released at 2 us with a 200 ps edge
Vpdn pdn_in 0 pwl(0 0 2u 0 2.0002u {vddd})
Vt4 t4 0 {vddd}
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Vten ten_in 0 0

Xtb vsup vddd pdn_in t4 t3 t2 t1 t0 ten_in krevo_tb

.control
save i(v.xtb.visink0) i(v.xtb.visink1) i(v.xtb.visink2) i(v.xtb.visink3)
+ i(v.xtb.visource0) i(v.xtb.visource1)
tran 1n 12.2u
let release = 2.0001e-6

* final values 10 us after release
meas tran final0 find i(v.xtb.visink0) at=12.0001u
meas tran final1 find i(v.xtb.visink1) at=12.0001u
meas tran final2 find i(v.xtb.visink2) at=12.0001u
meas tran final3 find i(v.xtb.visink3) at=12.0001u
meas tran final4 find i(v.xtb.visource0) at=12.0001u
meas tran final5 find i(v.xtb.visource1) at=12.0001u

* last time outside 1% of the final value, for each output
let late0 = vecmax((abs(i(v.xtb.visink0)/final0 - 1) gt 0.01)*time)
let late1 = vecmax((abs(i(v.xtb.visink1)/final1 - 1) gt 0.01)*time)
let late2 = vecmax((abs(i(v.xtb.visink2)/final2 - 1) gt 0.01)*time)
let late3 = vecmax((abs(i(v.xtb.visink3)/final3 - 1) gt 0.01)*time)
let late4 = vecmax((abs(i(v.xtb.visource0)/final4 - 1) gt 0.01)*time)
let late5 = vecmax((abs(i(v.xtb.visource1)/final5 - 1) gt 0.01)*time)
compose late values ($&late0) ($&late1) ($&late2) ($&late3) ($&late4) ($&late5)
let settle_ns = (vecmax(late) - release)*1e9
print settle_ns

* A dead output would settle at once, so its final value is held to 10 uA as well.
compose finals values ($&final0) ($&final1) ($&final2) ($&final3) ($&final4) ($&final5)
let final_error_pct = vecmax(abs(abs(finals)*1e6 - 10)*10)
print final_error_pct
.endc
.end
