Krevo wake-up from standby, pd_n and standby from the controller
.include $ROOT/netlist/krevo_bias.spice
.include $ROOT/bench/krevo_tb.spice
* Gear at the default reltol, and the sparse solver, as in the wakeup bench
.option method=gear sparse

Vsup vsup 0 {vdd}
Vddd vddd 0 {vddd}

* Controller inputs at vddd levels with 200 ps edges. standby_mode rises at
* 0.2 us, so the core starts from deep power-down and runs for 2.8 us
* before the first request. Each wake-up has its own 4.5 us window: the
* request rises at 3, 7.5 and 12 us and falls 2.5 us later. Codes 0 and 31
* are loaded in standby at 5.8 and 10.3 us, 1.7 us before their requests,
* so the controller counts the short wake-up on a core that has run on the
* new code for its whole CORE_CYCLES. The fourth window starts with a wake
* aborted about 80 ns after pd_n rises, at 16.5 us, and the full wake
* follows at 18 us at the same code.
Vrst rst_n 0 pwl(0 0 100n 0 100.2n {vddd})
Vsmode smode 0 pwl(0 0 0.2u 0 0.2002u {vddd})
Vwake wake 0 pwl(0 0 3u 0 3.0002u {vddd} 5.5u {vddd} 5.5002u 0
+ 7.5u 0 7.5002u {vddd} 10u {vddd} 10.0002u 0
+ 12u 0 12.0002u {vddd} 14.5u {vddd} 14.5002u 0
+ 16.5u 0 16.5002u {vddd} 16.58u {vddd} 16.5802u 0
+ 18u 0 18.0002u {vddd} 20.5u {vddd} 20.5002u 0)
Vload load 0 pwl(0 0 5.8u 0 5.8002u {vddd} 5.84u {vddd} 5.8402u 0
+ 10.3u 0 10.3002u {vddd} 10.34u {vddd} 10.3402u 0)
Vv4 v4 0 pwl(0 0 10.2u 0 10.2002u {vddd})
Vv3 v3 0 pwl(0 0 10.2u 0 10.2002u {vddd})
Vv2 v2 0 pwl(0 0 10.2u 0 10.2002u {vddd})
Vv1 v1 0 pwl(0 0 10.2u 0 10.2002u {vddd})
Vv0 v0 0 pwl(0 0 10.2u 0 10.2002u {vddd})
Vmode mode 0 0

* 32 MHz reference as a digital oscillator, as in the wakeup bench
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
+ i(v.xtb.xfix.visource0) i(v.xtb.xfix.visource1) i(v.xtb.xfix.viptat) v(celsius) i(v.xtb.xfix.vidd)
+ v(xtb.pd_n) v(xtb.standby) v(ready) v(vddd)
* 10 ns maximum step, read on a 1 ns grid, as in the wakeup bench
tran 1n 21u 0 10n
linearize
let half = v(vddd)[0]/2

* supply current in standby at code 16, before the first request, and
* again at code 31 before and after the aborted wake
meas tran standby_idd avg i(v.xtb.xfix.vidd) from=2.5u to=2.95u
meas tran before_abort avg i(v.xtb.xfix.vidd) from=16u to=16.45u
meas tran after_abort avg i(v.xtb.xfix.vidd) from=17.5u to=17.95u
let standby_ua = standby_idd*1e6
let abort_return_pct = abs(after_abort/before_abort - 1)*100
print standby_ua abort_return_pct

let settle = 0
let margin = 1e9
let final_error_pct = 0

* iptat, the last output, settles to its PTAT value at this temperature
let ptat_ua = 10*(v(celsius)[0] + 273.15)/300.15

* Wake-ups at codes 16, 0 and 31 from standby, then the one after the
* abort. A dead output would settle at once, so at code 16 its final value
* is held to 10 uA as well (iptat to its PTAT value).
foreach window 0 1 2 3
  if $window = 3
    let start = 17.9e-6
  else
    let start = 2.9e-6 + $window*4.5e-6
  end
  let stop = start + 2.5e-6
  let inside = (time ge start)*(time le stop)

  * pd_n at the macro's pin and ready from the controller
  meas tran release when v(xtb.pd_n)=$&half rise=1 td=$&start
  meas tran readytime when v(ready)=$&half rise=1 td=$&start

  * final values 2.5 us after the window starts, and the last time in the
  * window outside 1% of each output's final value
  let late = 0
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
    if $window = 0
      let pin_error = abs(abs(final)*1e6/target - 1)*100
      if pin_error > final_error_pct
        let final_error_pct = pin_error
      end
    end
  end
  let code_settle_ns = (late - release)*1e9
  let code_margin_ns = (readytime - late)*1e9
  echo window $window
  print code_settle_ns code_margin_ns
  if $window = 3
    let abort_settle_ns = code_settle_ns
  end
  if code_settle_ns > settle
    let settle = code_settle_ns
  end
  if code_margin_ns < margin
    let margin = code_margin_ns
  end
end
let settle_ns = settle
let ready_margin_ns = margin
print settle_ns ready_margin_ns abort_settle_ns final_error_pct
.endc
.end
