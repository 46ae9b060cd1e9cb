Krevo core loop gain
.option method=gear reltol=1e-4

* The loop is broken at the gate of the core's mirror device (vpgm), which is
* closed at DC by a 1 GH choke and driven in AC through 1 F. The other blocks
* load vpg and vng as they do in the macro.
Vsup vdd 0 {vdd}
Vpd pd 0 0
Vpdb pd_b 0 {vdd}
Vtrim4 trim4 0 {vddd}
Vtrim3 trim3 0 0
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0
Vten ten 0 0
Vtenb ten_b 0 {vdd}

Xcore vdd 0 vpg vpgm vng rs rb pd pd_b krevo_core
Xrtrim rs rb 0 trim4 trim3 trim2 trim1 trim0 krevo_rtrim
Xstartup vdd 0 vpg vng pd krevo_startup
Xcasgen vdd 0 vpg vng vbn vcn vbp vcp pd pd_b krevo_casgen
Xbank vdd 0 vbn vcn vbp vcp ten ten_b pd pd_b
+ sink0 sink1 sink2 sink3 source0 source1 test krevo_bank
Vsink sink0 0 0.5
Rsink1 sink1 sink0 1k
Rsink2 sink2 sink0 1k
Rsink3 sink3 sink0 1k
Rtest test sink0 1k
Vsource vdd source0 0.5
Rsource1 source1 source0 1k

* loop break
Lbreak vpg vpgm 1G
Cinject vpgm inject 1
Vinject inject 0 dc 0 ac 1

.control
ac dec 20 10 1g
let loop_gain = v(vpg)/v(vpgm)
let gain_peak = vecmax(mag(loop_gain))
let gain_dc = real(loop_gain[0])
print gain_peak gain_dc
.endc
.end
