Krevo wake-up from power-down, pd_n from the controller
.include $ROOT/netlist/krevo_bias.spice
.include $ROOT/bench/krevo_tb.spice
* Gear at the default reltol: 1e-4 moved the settle time by under 2 ns at
* tt and took seven times as long on the extracted macro. KLU needed about
* 25 Newton iterations a time point at tt on the extracted macro and did not
* finish in 30 minutes, where the sparse solver ran the same deck in 62 s.
.option method=gear sparse

Vsup vsup 0 {vdd}
Vddd vddd 0 {vddd}

* Controller inputs at vddd levels with 200 ps edges. The controller's
* simulation runs once for each ngspice process and can't be reset, so one
* transient holds three wake-ups, each in its own 6 us window. The request
* rises at 0.6 us into the window and falls again at 5.6 us. The first
* window starts from the power-down operating point and the others from
* 1 us of power-down after an enabled state.
Vrst rst_n 0 pwl(0 0 100n 0 100.2n {vddd})
Vwake wake 0 pulse(0 {vddd} 600n 0.2n 0.2n 5u 6u)

* Code 16 from reset, then 0, then 31. Each code is loaded in power-down,
* 0.5 us before its window's request.
Vload load 0 pwl(0 0 6.1u 0 6.1002u {vddd} 6.14u {vddd} 6.1402u 0
+ 12.1u 0 12.1002u {vddd} 12.14u {vddd} 12.1402u 0)
Vv4 v4 0 pwl(0 0 12.05u 0 12.0502u {vddd})
Vv3 v3 0 pwl(0 0 12.05u 0 12.0502u {vddd})
Vv2 v2 0 pwl(0 0 12.05u 0 12.0502u {vddd})
Vv1 v1 0 pwl(0 0 12.05u 0 12.0502u {vddd})
Vv0 v0 0 pwl(0 0 12.05u 0 12.0502u {vddd})
Vmode mode 0 0
Vsmode smode 0 0

* 32 MHz reference as a digital oscillator. An analog clock's 200 ps edges
* made the transient take four times as long, and the controller reads its
* clock only in the digital domain.
Vrate rate 0 1
Aclock rate d_clk reference
.model reference d_osc(cntl_array=[0 1] freq_array=[32e6 32e6] duty_cycle=0.5 init_phase=0)

* Controller in Icarus, bridged at half of vddd
Aread [rst_n wake load v4 v3 v2 v1 v0 mode smode]
+ [d_rst_n d_wake d_load d_v4 d_v3 d_v2 d_v1 d_v0 d_mode d_smode] read_bridge
Actrl [d_clk d_rst_n d_wake d_load d_v4 d_v3 d_v2 d_v1 d_v0 d_mode d_smode]
+ [d_pd_n d_ready d_t4 d_t3 d_t2 d_t1 d_t0 d_ten d_sb] controller
Adrive [d_pd_n d_ready d_t4 d_t3 d_t2 d_t1 d_t0 d_ten d_sb]
+ [pdn_in ready t4 t3 t2 t1 t0 ten_in sb_in] drive_bridge
.model read_bridge adc_bridge(in_low={vddd/2} in_high={vddd/2})
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/krevo_ctrl.vvp"]
.model drive_bridge dac_bridge(out_low=0 out_high={vddd} out_undef=0 t_rise=0.2n t_fall=0.2n)

Xtb vsup vddd pdn_in sb_in t4 t3 t2 t1 t0 ten_in krevo_tb

* the analysis temperature, which sets iptat's expected value
Btemp celsius 0 v=temper

.control
save i(v.xtb.xfix.visink0) i(v.xtb.xfix.visink1) i(v.xtb.xfix.visink2) i(v.xtb.xfix.visink3)
+ i(v.xtb.xfix.visource0) i(v.xtb.xfix.visource1) i(v.xtb.xfix.viptat) v(celsius) v(xtb.pd_n) v(ready) v(vddd)
* 10 ns maximum step, read on a 1 ns grid so that the 1% crossing is
* interpolated rather than taken at the last simulated point
tran 1n 18u 0 10n
linearize
let half = v(vddd)[0]/2
let settle = 0
let margin = 1e9

* iptat, the last output, settles to its PTAT value at this temperature
let ptat_ua = 10*(v(celsius)[0] + 273.15)/300.15

* The wake time scales with the core current, so the lowest and highest
* codes are run beside the middle one.
foreach window 2 1 0
  let start = $window*6e-6
  let stop = start + 5.5e-6
  let inside = (time ge start)*(time le stop)

  * pd_n at the macro's pin and ready from the controller
  meas tran release when v(xtb.pd_n)=$&half rise=1 td=$&start
  meas tran readytime when v(ready)=$&half rise=1 td=$&start

  * final values 4.9 us after release, several wake times on, and the last
  * time in the window outside 1% of each output's final value
  let late = 0
  let final_error_pct = 0
  foreach pin visink0 visink1 visink2 visink3 visource0 visource1 viptat
    meas tran final find i(v.xtb.xfix.$pin) at=$&stop
    let last = vecmax((abs(i(v.xtb.xfix.$pin)/final - 1) gt 0.01)*inside*time)
    if last > late
      let late = last
    end
    * iptat is held to its PTAT value, found by name (strcmp gives 0)
    let target = 10
    strcmp other_pin $pin viptat
    if $other_pin = 0
      let target = ptat_ua
    end
    let pin_error = abs(abs(final)*1e6/target - 1)*100
    if pin_error > final_error_pct
      let final_error_pct = pin_error
    end
  end
  let code_settle_ns = (late - release)*1e9
  let code_margin_ns = (readytime - late)*1e9
  echo window $window
  print code_settle_ns code_margin_ns
  if code_settle_ns > settle
    let settle = code_settle_ns
  end
  if code_margin_ns < margin
    let margin = code_margin_ns
  end
end
let settle_ns = settle
let ready_margin_ns = margin
print settle_ns ready_margin_ns

* A dead output would settle at once, so at code 16, the first window and
* the last one read, its final value is held to 10 uA as well (iptat to
* its PTAT value).
print final_error_pct
.endc
.end
