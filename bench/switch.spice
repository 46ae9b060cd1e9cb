Krevo trim switch resistance
.option method=gear reltol=1e-4

* Two arrays each take 10 uA with rb grounded, one at code 31 and one at
* code 0. The switch gates sit at 1.08 V, the lowest vddd, at every corner.
Von on 0 1.08
Ion 0 rs_on dc 10u
Xon rs_on 0 0 on on on on on krevo_rtrim
Ioff 0 rs_off dc 10u
Xoff rs_off 0 0 0 0 0 0 0 krevo_rtrim

.control
op

* Each drop is a switch's resistance, in parallel with its own segment, times
* 10 uA, which reads the LSB switch at most 4% low.
let drop4 = v(xon.s4) - v(xon.s3)
let drop3 = v(xon.s3) - v(xon.s2)
let drop2 = v(xon.s2) - v(xon.s1)
let drop1 = v(xon.s1) - v(xon.s0)
let drop0 = v(xon.s0)
compose drops values ($&drop4) ($&drop3) ($&drop2) ($&drop1) ($&drop0)
let switch_ohm = vecmax(drops)/10e-6

* the LSB segment of the open array gives Ru
let unit_ohm = v(xoff.s0)/10e-6
let ratio = switch_ohm/unit_ohm
print switch_ohm unit_ohm ratio
.endc
.end
