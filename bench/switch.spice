Krevo trim switch resistance
.option method=gear reltol=1e-4

* Two arrays each carry 10 uA out of rs, one at code 31 and one at code 0.
* Their switches sit near vdd and take their gates from the level shifters,
* so the on resistance is set by vdd, lowest at the slow corner.
Vsup vdd 0 {vdd}
Von on 0 {vddd}
Vpdb pd_b 0 {vdd}
Ion rs_on 0 dc 10u
Xon rs_on vdd 0 on on on on on pd_b krevo_rtrim
Ioff rs_off 0 dc 10u
Xoff rs_off vdd 0 0 0 0 0 0 pd_b krevo_rtrim

.control
op

* Each drop is a switch's resistance, in parallel with its own segment, times
* 10 uA, which reads the LSB switch at most 4% low.
let drop4 = v(vdd) - v(xon.s3)
let drop3 = v(xon.s3) - v(xon.s2)
let drop2 = v(xon.s2) - v(xon.s1)
let drop1 = v(xon.s1) - v(xon.s0)
let drop0 = v(xon.s0) - v(xon.sb)
compose drops values ($&drop4) ($&drop3) ($&drop2) ($&drop1) ($&drop0)
let switch_ohm = vecmax(drops)/10e-6

* the LSB segment of the open array gives Ru
let unit_ohm = (v(xoff.s0) - v(xoff.sb))/10e-6
let ratio = switch_ohm/unit_ohm
print switch_ohm unit_ohm ratio
.endc
.end
