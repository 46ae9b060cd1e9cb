Krevo PTAT output over temperature and supply
.include $ROOT/netlist/krevo_bias.spice
.include $ROOT/bench/krevo_tb.spice

.param code=16
.param bit4={floor(code/16)} bit3={floor(code/8)-2*floor(code/16)}
.param bit2={floor(code/4)-2*floor(code/8)} bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}
.option method=gear reltol=1e-4

Vsup vsup 0 {vdd}
Vddd vddd 0 {vddd}

* enabled at mid code
Vpdn pdn_in 0 {vddd}
Vt4 t4 0 {bit4*vddd}
Vt3 t3 0 {bit3*vddd}
Vt2 t2 0 {bit2*vddd}
Vt1 t1 0 {bit1*vddd}
Vt0 t0 0 {bit0*vddd}
Vten ten_in 0 0
Vsb sb_in 0 0
Xtb vsup vddd pdn_in sb_in t4 t3 t2 t1 t0 ten_in krevo_tb

* the analysis temperature, read back so that the supply sweep can be
* checked to run at the corner's own
Btemp celsius 0 v=temper

.control
save i(v.xtb.xfix.viptat) v(celsius)

* supply sweep at the corner's temperature
dc vsup 1.08 1.32 0.06
let levels = -i(v.xtb.xfix.viptat)*1e6
let supply_c = v(celsius)[0]
let ptat_supply_pct = (vecmax(levels) - vecmin(levels))/levels[2]*100
print supply_c levels
print ptat_supply_pct

* slope at the corner's supply, both ends of the temperature range. Each
* sweep starts from 27 C and steps once, so the cold and hot points start
* from a solved circuit rather than from nothing.
dc temp 27 -40 -67
let current = -i(v.xtb.xfix.viptat)*1e6
let temperature = v(celsius)
let cold_ua = current[1]
let cold_c = temperature[1]
print cold_c cold_ua
set cold = "$&cold_ua"
dc temp 27 85 58
let current = -i(v.xtb.xfix.viptat)*1e6
let temperature = v(celsius)
let hot_ua = current[1]
let hot_c = temperature[1]
let ptat_ratio = hot_ua/$cold
let ptat_slope_pct = abs(ptat_ratio/(358.15/233.15) - 1)*100
print hot_c hot_ua ptat_ratio
print ptat_slope_pct

* value at 27 C and 1.2 V, untrimmed, reached by a supply sweep from
* 1.08 V, where the 27 C point of the cold sweep converged at every corner
option temp=27
dc vsup 1.08 1.2 0.06
let current = -i(v.xtb.xfix.viptat)*1e6
let ptat_27_ua = current[2]
let ptat_value_pct = abs(ptat_27_ua/10 - 1)*100
print ptat_27_ua
print ptat_value_pct
.endc
.end
