Krevo supply rejection
.include $ROOT/netlist/krevo_bias.spice
.include $ROOT/bench/krevo_tb.spice
.option method=gear reltol=1e-4

* vdd and vddd swept together through 1.08, 1.2 and 1.32 V, with pd_n high
.param code=16
.param bit4={floor(code/16)} bit3={floor(code/8)-2*floor(code/16)}
.param bit2={floor(code/4)-2*floor(code/8)} bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}
Vsup vsup 0 {vdd}
Eddd vddd 0 vsup 0 1
Epdn pdn_in 0 vsup 0 1
Bt4 t4 0 v={bit4}*v(vddd)
Bt3 t3 0 v={bit3}*v(vddd)
Bt2 t2 0 v={bit2}*v(vddd)
Bt1 t1 0 v={bit1}*v(vddd)
Bt0 t0 0 v={bit0}*v(vddd)
Vten ten_in 0 0

Vsb sb_in 0 0
Xtb vsup vddd pdn_in sb_in t4 t3 t2 t1 t0 ten_in krevo_tb

.control
save i(v.xtb.xfix.visink0) i(v.xtb.xfix.visink1) i(v.xtb.xfix.visink2) i(v.xtb.xfix.visink3)
+ i(v.xtb.xfix.visource0) i(v.xtb.xfix.visource1)
foreach trimcode 16 31
  alterparam code=$trimcode
  reset
  dc vsup 1.08 1.32 0.12

  * largest movement of any output, against its value at 1.2 V
  let shift = 0
  foreach pin visink0 visink1 visink2 visink3 visource0 visource1
    let levels = i(v.xtb.xfix.$pin)
    let moved = (vecmax(levels) - vecmin(levels))/abs(levels[1])*100
    if moved > shift
      let shift = moved
    end
  end
  let shift_pct = shift
  echo code $trimcode
  print shift_pct
end
.endc
.end
