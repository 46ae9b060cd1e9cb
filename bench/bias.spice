Krevo bias at mid code
.include $ROOT/netlist/krevo_bias.spice
.include $ROOT/bench/krevo_tb.spice

.param code=16
.param bit4={floor(code/16)} bit3={floor(code/8)-2*floor(code/16)}
.param bit2={floor(code/4)-2*floor(code/8)} bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}
.option method=gear reltol=1e-4

Vsup vsup 0 {vdd}
Vddd vddd 0 {vddd}

* enabled; the start-up injector leaves the running state as the only
* operating point
Vpdn pdn_in 0 {vddd}
Vt4 t4 0 {bit4*vddd}
Vt3 t3 0 {bit3*vddd}
Vt2 t2 0 {bit2*vddd}
Vt1 t1 0 {bit1*vddd}
Vt0 t0 0 {bit0*vddd}
Vten ten_in 0 0

Vsb sb_in 0 0
Xtb vsup vddd pdn_in sb_in t4 t3 t2 t1 t0 ten_in krevo_tb

.control
save i(v.xtb.xfix.vidd) i(vsup) i(v.xtb.xfix.visink0) i(v.xtb.xfix.visink1) i(v.xtb.xfix.visink2)
+ i(v.xtb.xfix.visink3) i(v.xtb.xfix.visource0) i(v.xtb.xfix.visource1)
op
let sink0 = i(v.xtb.xfix.visink0)
let sink1 = i(v.xtb.xfix.visink1)
let sink2 = i(v.xtb.xfix.visink2)
let sink3 = i(v.xtb.xfix.visink3)
let source0 = i(v.xtb.xfix.visource0)
let source1 = i(v.xtb.xfix.visource1)
let pin = i(v.xtb.xfix.vidd)
let supply = i(vsup)

* print the six outputs in uA
let isink0_ua = -sink0*1e6
let isink1_ua = -sink1*1e6
let isink2_ua = -sink2*1e6
let isink3_ua = -sink3*1e6
let isource0_ua = source0*1e6
let isource1_ua = source1*1e6
print isink0_ua isink1_ua isink2_ua isink3_ua isource0_ua isource1_ua

* take the worst error against 10 uA
compose outputs values ($&isink0_ua) ($&isink1_ua) ($&isink2_ua) ($&isink3_ua) ($&isource0_ua) ($&isource1_ua)
let error_pct = vecmax(abs(outputs - 10)*10)
print error_pct

* check that idd counts the sourced current
let idd_ua = pin*1e6
let sourced_ua = isource0_ua + isource1_ua
let sourced_error_pct = abs(pin + supply - sourced_ua*1e-6)/(sourced_ua*1e-6)*100
print idd_ua sourced_error_pct
.endc
.end
