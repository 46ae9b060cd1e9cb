Krevo cascode generator vbn current
.option method=gear reltol=1e-4

Vsup vdd 0 {vdd}

* core gates from kit diodes sized as the core's MP1 and MN4, each fed 10 uA
XMP1 vpg vpg vdd vdd sg13_lv_pmos w=63.4u l=2u ng=10 m=1
Ipg vpg 0 10u
XMN4 vng vng 0 0 sg13_lv_nmos w=8.7u l=16u ng=6 m=1
Ing vdd vng 10u

* enabled
Vpd pd 0 0
Vpd_b pd_b 0 {vdd}
Vpdd pdd 0 0
Vpdd_b pdd_b 0 {vdd}

Xcasgen vdd 0 vpg vng vbn vcn vbp vcp pd pd_b pdd pdd_b krevo_casgen

* vbn into a diode of four bank mirror units, through an ammeter; vbp held
* as the bank's pull would hold it
Vvbn vbn vbn_diode 0
XMNB vbn_diode vbn_diode 0 0 sg13_lv_nmos w=40.4u l=9.5u ng=16 m=1
Vvbp vbp vbp_hold 0
Vhold vdd vbp_hold 0.5

.control
op

* vbn current against four times the 10 uA reference
let vbn_ua = i(vvbn)*1e6
let vbn_error_pct = abs(vbn_ua/40 - 1)*100
let vcn_v = v(vcn)
let vcp_v = v(vcp)
let vbn_v = v(vbn)
print vbn_ua vbn_error_pct vbn_v vcn_v vcp_v
.endc
.end
