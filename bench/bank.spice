Krevo output bank copy ratio
.option method=gear reltol=1e-4

Vsup vdd 0 {vdd}

* reference into the vbn diode, which holds four output units
Iref vdd vbn 40u

* cascode gates from diodes sized and fed as in krevo_casgen
Ivcn vdd vcn 10u
XMNV vcn vcn 0 0 sg13_lv_nmos w=1.2u l=4u ng=1 m=1
XMPV vcp vcp vdd vdd sg13_lv_pmos w=0.55u l=2u ng=1 m=1
Ivcp vcp 0 2.5u

* enabled, with the replica on
Vten ten 0 {vdd}
Vten_b ten_b 0 0
Vpd pd 0 0
Vpd_b pd_b 0 {vdd}
Vpdd pdd 0 0

Xbank vdd 0 vbn vcn vbp vcp ten ten_b pd pd_b pdd
+ isink0 isink1 isink2 isink3 isource0 isource1 itest krevo_bank

* output ammeters, sinks held at 0.5 V and sources at vdd - 0.5 V
Vsink0 hold_sink isink0 0
Vsink1 hold_sink isink1 0
Vsink2 hold_sink isink2 0
Vsink3 hold_sink isink3 0
Vtest hold_sink itest 0
Vsource0 isource0 hold_source 0
Vsource1 isource1 hold_source 0
Vhold_sink hold_sink 0 0.5
Vhold_source vdd hold_source 0.5

.control
op

* print the outputs in uA
let unit_ua = 10
let isink0_ua = i(vsink0)*1e6
let isink1_ua = i(vsink1)*1e6
let isink2_ua = i(vsink2)*1e6
let isink3_ua = i(vsink3)*1e6
let itest_ua = i(vtest)*1e6
let isource0_ua = i(vsource0)*1e6
let isource1_ua = i(vsource1)*1e6
print isink0_ua isink1_ua isink2_ua isink3_ua itest_ua isource0_ua isource1_ua

* take the worst against a quarter of the reference
compose outputs values ($&isink0_ua) ($&isink1_ua) ($&isink2_ua) ($&isink3_ua) ($&isource0_ua) ($&isource1_ua)
let copy_error_pct = vecmax(abs(outputs/unit_ua - 1))*100
let test_error_pct = abs(itest_ua/unit_ua - 1)*100
print copy_error_pct test_error_pct
.endc
.end
