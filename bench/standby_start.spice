Krevo core and PTAT loop start in standby, from deep power-down and on a supply ramp
.include $ROOT/bench/krevo_tb.spice
.include $ROOT/build/bench/krevo_split.spice
* Gear at the default reltol, as in the wakeup bench
.option method=gear

* pd_n held low throughout. With ramped=0 both supplies stand at their
* corner values and standby rises at 0.5 us, out of deep power-down; with
* ramped=1 both supplies ramp from 0 V over 1 us with standby tied high
.param ramped=0 ramp=1u
Vsup vsup 0 pwl(0 {ramped > 0.5 ? 0 : vdd} {ramp} {vdd})
Vddd vddd 0 pwl(0 {ramped > 0.5 ? 0 : vddd} {ramp} {vddd})
Vpdn pdn_in 0 0
Vsb sb_in 0 pwl(0 0 {ramped > 0.5 ? ramp : 0.5u} {ramped > 0.5 ? vddd : 0} {ramped > 0.5 ? ramp + 0.2n : 0.5002u} {vddd})

* code 0, the lowest core current, where the sense device is weakest
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Vten ten_in 0 0

Xtb vsup vddd pdn_in sb_in t4 t3 t2 t1 t0 ten_in krevo_tb_split

.control

* standby raised in deep power-down, read 3 us after it rises; the outputs
* are read as the largest magnitude over the last microsecond
save i(v.xtb.xdut.vcore) i(v.xtb.xdut.vinj) i(v.xtb.xdut.vptat) i(v.xtb.xdut.vptinj)
+ i(v.xtb.xfix.visink0) i(v.xtb.xfix.visink1) i(v.xtb.xfix.visink2) i(v.xtb.xfix.visink3)
+ i(v.xtb.xfix.visource0) i(v.xtb.xfix.visource1) i(v.xtb.xfix.vitest) i(v.xtb.xfix.viptat)
tran 10n 3.5u
meas tran core1 find i(v.xtb.xdut.vcore) at=3.5u
meas tran inj1 find i(v.xtb.xdut.vinj) at=3.5u
meas tran ptat1 find i(v.xtb.xdut.vptat) at=3.5u
meas tran ptinj1 find i(v.xtb.xdut.vptinj) at=3.5u
let worst = 0
foreach pin visink0 visink1 visink2 visink3 visource0 visource1 vitest viptat
  let magnitude = vecmax(abs(i(v.xtb.xfix.$pin))*(time ge 2.5e-6))
  if magnitude > worst
    let worst = magnitude
  end
end
let core_raised_ua = abs(core1)*1e6
let injector_raised_na = abs(inj1)*1e9
let outputs_raised_na = worst*1e9
let ptat_raised_ua = abs(ptat1)*1e6
let ptat_injector_raised_na = abs(ptinj1)*1e9
print core_raised_ua injector_raised_na outputs_raised_na ptat_raised_ua ptat_injector_raised_na
set core_raised = $&core_raised_ua
set injector_raised = $&injector_raised_na
set outputs_raised = $&outputs_raised_na
set ptat_raised = $&ptat_raised_ua
set ptat_injector_raised = $&ptat_injector_raised_na

* 1 us ramp with standby high, read 3 us after it ends
alterparam ramped=1
reset
save i(v.xtb.xdut.vcore) i(v.xtb.xdut.vinj) i(v.xtb.xdut.vptat) i(v.xtb.xdut.vptinj)
+ i(v.xtb.xfix.visink0) i(v.xtb.xfix.visink1) i(v.xtb.xfix.visink2) i(v.xtb.xfix.visink3)
+ i(v.xtb.xfix.visource0) i(v.xtb.xfix.visource1) i(v.xtb.xfix.vitest) i(v.xtb.xfix.viptat)
tran 10n 4u
meas tran core2 find i(v.xtb.xdut.vcore) at=4u
meas tran inj2 find i(v.xtb.xdut.vinj) at=4u
meas tran ptat2 find i(v.xtb.xdut.vptat) at=4u
meas tran ptinj2 find i(v.xtb.xdut.vptinj) at=4u
let worst = 0
foreach pin visink0 visink1 visink2 visink3 visource0 visource1 vitest viptat
  let magnitude = vecmax(abs(i(v.xtb.xfix.$pin))*(time ge 3e-6))
  if magnitude > worst
    let worst = magnitude
  end
end
let core_ramp_ua = abs(core2)*1e6
let injector_ramp_na = abs(inj2)*1e9
let outputs_ramp_na = worst*1e9
let ptat_ramp_ua = abs(ptat2)*1e6
let ptat_injector_ramp_na = abs(ptinj2)*1e9
print core_ramp_ua injector_ramp_na outputs_ramp_na ptat_ramp_ua ptat_injector_ramp_na

* the figures that the rows judge, worst of both cases
* The first transient's vectors stay in its own plot, so its figures come
* back through variables.
compose cores values ($core_raised) ($&core_ramp_ua)
compose injectors values ($injector_raised) ($&injector_ramp_na)
compose leaks values ($outputs_raised) ($&outputs_ramp_na)
let core_ua = vecmin(cores)
let injector_na = vecmax(injectors)
let outputs_off_na = vecmax(leaks)
print core_ua injector_na outputs_off_na

* the PTAT loop, which runs in standby beside the core
compose ptats values ($ptat_raised) ($&ptat_ramp_ua)
compose ptat_injectors values ($ptat_injector_raised) ($&ptat_injector_ramp_na)
let ptat_loop_ua = vecmin(ptats)
let ptat_injector_na = vecmax(ptat_injectors)
print ptat_loop_ua ptat_injector_na
.endc
.end
