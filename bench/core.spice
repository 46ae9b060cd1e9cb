Krevo constant-gm core current against a kit-device reference core
.option method=gear reltol=1e-4

Vsup vdd 0 {vdd}

* trim array at code 16: 98 rsil units of 1u by 13u left in series
.subckt units7 top bottom body
XR1 top n1 body rsil w=1u l=13u m=1 b=0
XR2 n1 n2 body rsil w=1u l=13u m=1 b=0
XR3 n2 n3 body rsil w=1u l=13u m=1 b=0
XR4 n3 n4 body rsil w=1u l=13u m=1 b=0
XR5 n4 n5 body rsil w=1u l=13u m=1 b=0
XR6 n5 n6 body rsil w=1u l=13u m=1 b=0
XR7 n6 bottom body rsil w=1u l=13u m=1 b=0
.ends

.subckt units98 top bottom body
X1 top n1 body units7
X2 n1 n2 body units7
X3 n2 n3 body units7
X4 n3 n4 body units7
X5 n4 n5 body units7
X6 n5 n6 body units7
X7 n6 n7 body units7
X8 n7 n8 body units7
X9 n8 n9 body units7
X10 n9 n10 body units7
X11 n10 n11 body units7
X12 n11 n12 body units7
X13 n12 n13 body units7
X14 n13 bottom body units7
.ends

* core under test, enabled, with its loop closed through vpgm and each
* branch read in a 0 V ammeter
Vpd pd 0 0
Vpd_b pd_b 0 {vdd}
Vbranch1 vdd vdd_core 0
Xtrim vdd rs_array 0 units98
Vbranch2 rs_array rs 0
Vloop vpg vpgm 0
Xcore vdd_core 0 vpg vpgm vng rs pd pd_b krevo_core

* reference core of kit devices at the schematic's sizes
Vref2 rs_ref_array rs_ref 0
Xtrim_ref vdd rs_ref_array 0 units98
XMP1r vpg_ref vpg_ref vdd vdd sg13_lv_pmos w=63.4u l=2u ng=10 m=1
XMP2r vng_ref vpg_ref rs_ref vdd sg13_lv_pmos w=1014.4u l=2u ng=160 m=1
XMN3r vpg_ref vng_ref 0 0 sg13_lv_nmos w=8.7u l=16u ng=6 m=1
XMN4r vng_ref vng_ref 0 0 sg13_lv_nmos w=8.7u l=16u ng=6 m=1

* start both loops away from the zero-current state
.nodeset v(vpg)={vdd-0.5} v(vng)=0.5 v(vpg_ref)={vdd-0.5} v(vng_ref)=0.5

.control
op

* branch currents in uA
let branch1_ua = i(vbranch1)*1e6
let branch2_ua = i(vbranch2)*1e6
let reference_ua = i(vref2)*1e6
let vpg_v = v(vpg)
let vng_v = v(vng)
print branch1_ua branch2_ua reference_ua vpg_v vng_v

* MP2 branch against the reference, and the two branches against each other
let current_error_pct = abs(branch2_ua/reference_ua - 1)*100
let balance_pct = (branch1_ua/branch2_ua - 1)*100
print current_error_pct balance_pct
.endc
.end
