Krevo start-up on supply ramps
.include $ROOT/bench/krevo_tb.spice
.include $ROOT/build/bench/krevo_split.spice
* Gear with the sparse solver and reltol 1e-4. KLU took over 8 minutes a
* sample at fast on the extracted macro, where the sparse solver takes
* about a minute, and at the default reltol some samples stopped with
* "timestep too small" in the pd_n buffer at about 0.3 V of the 1 ms ramp.
.option method=gear sparse reltol=1e-4

* both supplies ramp from 0 V with pd_n tied high on vddd
.param ramp=1u
Vsup vsup 0 pwl(0 0 {ramp} {vdd})
Vddd vddd 0 pwl(0 0 {ramp} {vddd})
Epdn pdn_in 0 vddd 0 1

* code 0, the lowest core current, where the sense device is weakest
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Vten ten_in 0 0

* standby low, so pd_n alone enables the macro
Vsb sb_in 0 0

* The top with ammeters in the array pin (core current), the PTAT loop's
* resistor pin and both injector pins, from build/bench/krevo_split.spice
Xtb vsup vddd pdn_in sb_in t4 t3 t2 t1 t0 ten_in krevo_tb_split

.control

* 1 us ramp, read 3 us after it ends
save i(v.xtb.xdut.vcore) i(v.xtb.xdut.vinj) i(v.xtb.xdut.vptat) i(v.xtb.xdut.vptinj)
+ i(v.xtb.xfix.visink0) i(v.xtb.xfix.visink1) i(v.xtb.xfix.visink2) i(v.xtb.xfix.visink3)
+ i(v.xtb.xfix.visource0) i(v.xtb.xfix.visource1) i(v.xtb.xfix.viptat)
tran 10n 4u
meas tran core1 find i(v.xtb.xdut.vcore) at=4u
meas tran inj1 find i(v.xtb.xdut.vinj) at=4u
meas tran out10 find i(v.xtb.xfix.visink0) at=4u
meas tran out11 find i(v.xtb.xfix.visink1) at=4u
meas tran out12 find i(v.xtb.xfix.visink2) at=4u
meas tran out13 find i(v.xtb.xfix.visink3) at=4u
meas tran out14 find i(v.xtb.xfix.visource0) at=4u
meas tran out15 find i(v.xtb.xfix.visource1) at=4u
meas tran out16 find i(v.xtb.xfix.viptat) at=4u
meas tran ptat1 find i(v.xtb.xdut.vptat) at=4u
meas tran ptinj1 find i(v.xtb.xdut.vptinj) at=4u
let core_1us_ua = abs(core1)*1e6
let injector_na = abs(inj1)*1e9
compose outs1 values ($&out10) ($&out11) ($&out12) ($&out13) ($&out14) ($&out15) ($&out16)
let outputs_min_ua = vecmin(abs(outs1))*1e6
let ptat_1us_ua = abs(ptat1)*1e6
let ptat_injector_na = abs(ptinj1)*1e9
print core_1us_ua injector_na outputs_min_ua ptat_1us_ua ptat_injector_na

* 1 ms ramp at a 0.5 us maximum step, read 3 us after it ends. At a 1 us
* step one sample at ff, -40 C and 1.32 V stopped with "timestep too small"
* in the pd_n buffer as the PTAT loop started, at 0.32 V of supply.
alterparam ramp=1m
reset
save i(v.xtb.xdut.vcore) i(v.xtb.xdut.vinj) i(v.xtb.xdut.vptat) i(v.xtb.xdut.vptinj)
+ i(v.xtb.xfix.visink0) i(v.xtb.xfix.visink1) i(v.xtb.xfix.visink2) i(v.xtb.xfix.visink3)
+ i(v.xtb.xfix.visource0) i(v.xtb.xfix.visource1) i(v.xtb.xfix.viptat)
tran 10n 1.003m 0 0.5u
meas tran core2 find i(v.xtb.xdut.vcore) at=1.003m
meas tran inj2 find i(v.xtb.xdut.vinj) at=1.003m
meas tran out20 find i(v.xtb.xfix.visink0) at=1.003m
meas tran out21 find i(v.xtb.xfix.visink1) at=1.003m
meas tran out22 find i(v.xtb.xfix.visink2) at=1.003m
meas tran out23 find i(v.xtb.xfix.visink3) at=1.003m
meas tran out24 find i(v.xtb.xfix.visource0) at=1.003m
meas tran out25 find i(v.xtb.xfix.visource1) at=1.003m
meas tran out26 find i(v.xtb.xfix.viptat) at=1.003m
meas tran ptat2 find i(v.xtb.xdut.vptat) at=1.003m
meas tran ptinj2 find i(v.xtb.xdut.vptinj) at=1.003m
let core_1ms_ua = abs(core2)*1e6
let injector_na = abs(inj2)*1e9
compose outs2 values ($&out20) ($&out21) ($&out22) ($&out23) ($&out24) ($&out25) ($&out26)
let outputs_min_ua = vecmin(abs(outs2))*1e6
let ptat_1ms_ua = abs(ptat2)*1e6
let ptat_injector_na = abs(ptinj2)*1e9
print core_1ms_ua injector_na outputs_min_ua ptat_1ms_ua ptat_injector_na
.endc
.end
