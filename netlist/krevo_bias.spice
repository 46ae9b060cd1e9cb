* Krevo bias macro, top level

.subckt krevo_bias vdd vss pd_n trim4 trim3 trim2 trim1 trim0 test_en
+ isink0 isink1 isink2 isink3 isource0 isource1 itest

* input stages
Xinputs vdd vss pd_n test_en pd pd_b ten ten_b krevo_inputs

* bias blocks
* vpg also feeds the core's own mirror gate (vpgm) and takes the injector
* (inj); only the loop and startup benches split them.
Xcore vdd vss vpg vpg vng rs pd pd_b krevo_core
Xrtrim rs vdd vss trim4 trim3 trim2 trim1 trim0 pd_b krevo_rtrim
Xstartup vdd vss vpg vng pd krevo_startup
Xcasgen vdd vss vpg vng vbn vcn vbp vcp pd pd_b krevo_casgen
Xbank vdd vss vbn vcn vbp vcp ten ten_b pd pd_b
+ isink0 isink1 isink2 isink3 isource0 isource1 itest krevo_bank

.ends krevo_bias
