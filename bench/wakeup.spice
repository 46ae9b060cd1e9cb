Krevo wake-up from power-down
.include $ROOT/netlist/krevo_bias.spice
.include $ROOT/bench/krevo_tb.spice
* Gear at the default reltol: 1e-4 moved the settle time by under 2 ns at
* tt and took seven times as long on the extracted macro
.option method=gear

.param code=16
.param bit4={floor(code/16)} bit3={floor(code/8)-2*floor(code/16)}
.param bit2={floor(code/4)-2*floor(code/8)} bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}
Vsup vsup 0 {vdd}
Vddd vddd 0 {vddd}

* settled power-down, then pd_n released at 0.5 us with a 200 ps edge
Vpdn pdn_in 0 pwl(0 0 0.5u 0 0.5002u {vddd})
Vt4 t4 0 {bit4*vddd}
Vt3 t3 0 {bit3*vddd}
Vt2 t2 0 {bit2*vddd}
Vt1 t1 0 {bit1*vddd}
Vt0 t0 0 {bit0*vddd}
Vten ten_in 0 0

Xtb vsup vddd pdn_in t4 t3 t2 t1 t0 ten_in krevo_tb

.control
let settle = 0
let release = 0.5001e-6

* The wake time scales with the core current, so the lowest and highest
* codes are run beside the middle one.
foreach trimcode 0 31 16
  alterparam code=$trimcode
  reset
  save i(v.xtb.xfix.visink0) i(v.xtb.xfix.visink1) i(v.xtb.xfix.visink2) i(v.xtb.xfix.visink3)
  + i(v.xtb.xfix.visource0) i(v.xtb.xfix.visource1)
  * 10 ns maximum step, read on a 1 ns grid so that the 1% crossing is
  * interpolated rather than taken at the last simulated point
  tran 1n 5u 0 10n
  linearize

  * final values 4.49 us after release, several wake times on
  meas tran final0 find i(v.xtb.xfix.visink0) at=4.99u
  meas tran final1 find i(v.xtb.xfix.visink1) at=4.99u
  meas tran final2 find i(v.xtb.xfix.visink2) at=4.99u
  meas tran final3 find i(v.xtb.xfix.visink3) at=4.99u
  meas tran final4 find i(v.xtb.xfix.visource0) at=4.99u
  meas tran final5 find i(v.xtb.xfix.visource1) at=4.99u

  * last time outside 1% of the final value, for each output
  let late0 = vecmax((abs(i(v.xtb.xfix.visink0)/final0 - 1) gt 0.01)*time)
  let late1 = vecmax((abs(i(v.xtb.xfix.visink1)/final1 - 1) gt 0.01)*time)
  let late2 = vecmax((abs(i(v.xtb.xfix.visink2)/final2 - 1) gt 0.01)*time)
  let late3 = vecmax((abs(i(v.xtb.xfix.visink3)/final3 - 1) gt 0.01)*time)
  let late4 = vecmax((abs(i(v.xtb.xfix.visource0)/final4 - 1) gt 0.01)*time)
  let late5 = vecmax((abs(i(v.xtb.xfix.visource1)/final5 - 1) gt 0.01)*time)
  compose late values ($&late0) ($&late1) ($&late2) ($&late3) ($&late4) ($&late5)
  let code_settle_ns = (vecmax(late) - release)*1e9
  echo code $trimcode
  print code_settle_ns
  if code_settle_ns > settle
    let settle = code_settle_ns
  end
end
let settle_ns = settle
print settle_ns

* A dead output would settle at once, so at code 16, the last run, its final
* value is held to 10 uA as well.
compose finals values ($&final0) ($&final1) ($&final2) ($&final3) ($&final4) ($&final5)
let final_error_pct = vecmax(abs(abs(finals)*1e6 - 10)*10)
print final_error_pct
.endc
.end
