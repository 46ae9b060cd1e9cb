* Krevo bias macro, top level

.subckt krevo_bias vdd vss pd_n standby trim4 trim3 trim2 trim1 trim0 test_en
+ isink0 isink1 isink2 isink3 isource0 isource1 itest iptat

* input stages
* pdd is high only in deep power-down, with pd_n and standby both low
Xinputs vdd vss pd_n standby test_en pd pd_b pdd pdd_b ten ten_b krevo_inputs

* bias blocks
* The core, the trim array's level shifters and the start-up cell run in
* standby, so they take pdd. vpg also feeds the core's own mirror gate (vpgm)
* and takes the injector (inj); only the loop and startup benches split them.
Xcore vdd vss vpg vpg vng rs pdd pdd_b krevo_core
Xrtrim rs vdd vss trim4 trim3 trim2 trim1 trim0 pdd_b krevo_rtrim
Xstartup vdd vss vpg vng pdd krevo_startup
Xcasgen vdd vss vpg vng vbn vcn vbp vcp pd pd_b pdd pdd_b krevo_casgen
Xbank vdd vss vbn vcn vbp vcp ten ten_b pd pd_b pdd
+ isink0 isink1 isink2 isink3 isource0 isource1 itest krevo_bank

* PTAT output for the VCO, a loop of its own with its own copy of the
* start-up cell. Like the core it runs in standby, so both take pdd; its
* output branch takes the plain pd. vr, the resistor's rail end, is its own
* port so that the split top can put an ammeter in the loop.
Xptat vdd vss vdd vpt vnt iptat pd pd_b pdd pdd_b krevo_ptat
Xptstart vdd vss vpt vnt pdd krevo_startup

.ends krevo_bias
