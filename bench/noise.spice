Krevo output noise at mid code
.include $ROOT/netlist/krevo_bias.spice
.include $ROOT/bench/krevo_tb.spice

* KLU has no noise analysis, so the sparse solver is brought back here.
.option sparse method=gear reltol=1e-4

.param code=16
.param bit4={floor(code/16)} bit3={floor(code/8)-2*floor(code/16)}
.param bit2={floor(code/4)-2*floor(code/8)} bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}

* write each spectrum to noise_NAME.dat when set to 1
.param spectra=0
.csparam spectra={spectra}

* The supply is the noise analysis's input source, so it carries an ac value.
Vsup vsup 0 dc {vdd} ac 1
Vddd vddd 0 {vddd}

* enabled at code 16
Vpdn pdn_in 0 {vddd}
Vt4 t4 0 {bit4*vddd}
Vt3 t3 0 {bit3*vddd}
Vt2 t2 0 {bit2*vddd}
Vt1 t1 0 {bit1*vddd}
Vt0 t0 0 {bit0*vddd}
Vten ten_in 0 0

Vsb sb_in 0 0
Xtb vsup vddd pdn_in sb_in t4 t3 t2 t1 t0 ten_in krevo_tb

* Each output's current is read as a voltage, 1 V per A, by a CCVS on the
* fixture's 0 V ammeter, so the sense adds no noise and v(sense_NAME) carries
* the output's current noise in A/rtHz. An output is added by its line here,
* its name in the list of outputs and its hold in the list of holds.
Hisink0 sense_isink0 0 v.xtb.xfix.visink0 1
Hisource0 sense_isource0 0 v.xtb.xfix.visource0 1
Hiptat sense_iptat 0 v.xtb.xfix.viptat 1

.control
set outputs = ( isink0 isource0 iptat )
set holds = ( rhold0 rhold1 rhold2 rhold3 rholdt rholdp0 rholdp1 rholdptat )

* Each 1 kOhm hold makes 4.07 pA/rtHz at 27 C, as much as an output's own
* noise above 100 kHz. Its noise current circulates through its hold source
* and reaches the ammeter only through the pin's output admittance, under
* 0.01% of any figure here at typical, but the holds are made noiseless all
* the same so that the figures belong to the macro alone.
foreach hold $holds
  alter r.xtb.xfix.$hold noisy=0
end

* check that every output runs
op
foreach output $outputs
  let current_ua = abs(v(sense_$output))*1e6
  echo $output runs at $&current_ua uA
end
destroy all

* sweep 1 kHz to 10 MHz, 20 points a decade
set per_decade = 20
let at_100k = 2*$per_decade
let at_1m = 3*$per_decade

foreach output $outputs
  noise v(sense_$output) vsup dec $per_decade 1k 10meg
  setplot noise1
  let {$output}_1k = onoise_spectrum[0]*1e12
  let {$output}_100k = onoise_spectrum[at_100k]*1e12
  let {$output}_1m = onoise_spectrum[at_1m]*1e12
  let {$output}_int = noise2.onoise_total*1e9
  print {$output}_1k {$output}_100k {$output}_1m {$output}_int
  if spectra > 0
    wrdata noise_{$output}.dat onoise_spectrum
  end
  destroy all
end
.endc
.end
