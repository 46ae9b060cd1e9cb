* Krevo bias macro, top level

.subckt krevo_bias vdd vss pd_n trim4 trim3 trim2 trim1 trim0 test_en
+ isink0 isink1 isink2 isink3 isource0 isource1 itest

* pd_n input stage
* The input arrives at vddd, up to 0.24 V below vdd, so the first PMOS is long
* to keep its current small while pd_n is high. With pd_n low it draws nothing.
XMI1P pd pd_n vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 m=1
XMI1N pd pd_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMI2P pd_b pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMI2N pd_b pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* test_en input stage, a NAND with pd_b
* pd_b low opens the NMOS stack, so a test_en left high at vddd draws no
* current in power-down.
XMT1P ten_b test_en vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 m=1
XMT2P ten_b pd_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMT1N ten_b test_en tstack vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMT2N tstack pd_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMT3P ten ten_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMT3N ten ten_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* bias blocks
* vpg also feeds the core's own mirror gate (vpgm); only the loop bench splits them.
Xcore vdd vss vpg vpg vng rs rb pd pd_b krevo_core
Xrtrim rs rb vss trim4 trim3 trim2 trim1 trim0 krevo_rtrim
Xstartup vdd vss vpg vng pd krevo_startup
Xcasgen vdd vss vpg vng vbn vcn vbp vcp pd pd_b krevo_casgen
Xbank vdd vss vbn vcn vbp vcp ten ten_b pd pd_b
+ isink0 isink1 isink2 isink3 isource0 isource1 itest krevo_bank

.ends krevo_bias
