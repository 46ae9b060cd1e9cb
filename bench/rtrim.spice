Krevo trim array resistance at each bit
.option method=gear reltol=1e-4

* rs is held 0.1 V under vdd, near its operating point, through an ammeter
.param bit4=0 bit3=0 bit2=0 bit1=0 bit0=0
Vsup vdd 0 {vdd}
Vpdb pd_b 0 {vdd}
Vt4 trim4 0 {vdd*bit4}
Vt3 trim3 0 {vdd*bit3}
Vt2 trim2 0 {vdd*bit2}
Vt1 trim1 0 {vdd*bit1}
Vt0 trim0 0 {vdd*bit0}
Xrtrim rs vdd 0 trim4 trim3 trim2 trim1 trim0 pd_b krevo_rtrim
Vmeter rs rs_hold 0
Vhold vdd rs_hold 0.1

.control
* Measure code 0, where the whole array of 114 units is in series
op
let r_code0 = 0.1/i(vmeter)
let unit_ohm = r_code0/114
print r_code0 unit_ohm
set unit = "$&unit_ohm"

* Close one switch at a time; what remains over the open segments is the
* switch and its tap wires, in percent of one unit. Variables carry the
* results, because each reset drops the vectors.
set worst = 0
set units = ( 1 2 4 8 16 )
set bit = 0
foreach count $units
  alterparam bit$bit = 1
  reset
  op
  let r_code = 0.1/i(vmeter)
  let bit_pct = (r_code/$unit - 114 + $count)*100
  echo "closed bit $bit leaves $&bit_pct % of a unit"
  if bit_pct > $worst
    set worst = "$&bit_pct"
  end
  alterparam bit$bit = 0
  let bit = $bit + 1
  set bit = "$&bit"
end

* Close every switch for code 31
foreach bit 0 1 2 3 4
  alterparam bit$bit = 1
end
reset
op
let r_code31 = 0.1/i(vmeter)
let code31_pct = (r_code31/$unit - 83)*100
let worst_pct = $worst
print r_code31 code31_pct worst_pct
.endc
.end
