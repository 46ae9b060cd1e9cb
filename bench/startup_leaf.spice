Krevo start-up injector release current
.option method=gear reltol=1e-4

Vsup vdd 0 {vdd}

* vng from a kit diode sized as the core's MN4, fed 10 uA as a running core feeds it
XMN4 vng vng 0 0 sg13_lv_nmos w=8.7u l=16u ng=6 m=1
Ing vdd vng 10u

* enabled, with inj held near where the core holds vpg
Vpd pd 0 0
Vhold hold 0 0.6
Vinj hold inj 0

Xstartup vdd 0 inj vng pd krevo_startup

.control
op

* injector current in nA, which must stay small once the core runs
let injector_na = abs(i(vinj))*1e9
let vng_mv = v(vng)*1e3
print injector_na vng_mv
.endc
.end
