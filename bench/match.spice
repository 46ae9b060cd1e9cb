Krevo output matching, untrimmed
.include $ROOT/netlist/krevo_bias.spice
.include $ROOT/bench/krevo_tb.spice
.option method=gear reltol=1e-4

Vsup vsup 0 {vdd}
Vddd vddd 0 {vddd}
Vpdn pdn_in 0 {vddd}
Vt4 t4 0 {vddd}
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Vten ten_in 0 0

Vsb sb_in 0 0
Xtb vsup vddd pdn_in sb_in t4 t3 t2 t1 t0 ten_in krevo_tb

.control
save i(v.xtb.xfix.visink0) i(v.xtb.xfix.visink3) i(v.xtb.xfix.visource0) i(v.xtb.xfix.visource1)
op
let sink0 = i(v.xtb.xfix.visink0)
let sink3 = i(v.xtb.xfix.visink3)
let source0 = i(v.xtb.xfix.visource0)
let source1 = i(v.xtb.xfix.visource1)
let sink_pct = (sink0 - sink3)/(sink0 + sink3)*200
let source_pct = (source0 - source1)/(source0 + source1)*200
print sink_pct source_pct
.endc
.end
