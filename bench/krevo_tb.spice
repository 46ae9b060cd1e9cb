* Krevo testbench fixture

* The macro's vdd pin is fed through the ammeter vidd. Source loads hang from
* vsup, the supply side of the ammeter, so the sourced current is counted in
* idd and returns to vsup without passing the supply source itself.
.subckt krevo_fixture vsup vddd pdn_in sb_in t4 t3 t2 t1 t0 ten_in
+ vdd pd_n standby trim4 trim3 trim2 trim1 trim0 test_en
+ isink0 isink1 isink2 isink3 isource0 isource1 itest iptat
Vidd vsup vdd 0

* digital pins through kit buffers on vddd
Xbuf_pd pd_n pdn_in vddd 0 sg13g2_buf_1
Xbuf_sb standby sb_in vddd 0 sg13g2_buf_1
Xbuf_t4 trim4 t4 vddd 0 sg13g2_buf_1
Xbuf_t3 trim3 t3 vddd 0 sg13g2_buf_1
Xbuf_t2 trim2 t2 vddd 0 sg13g2_buf_1
Xbuf_t1 trim1 t1 vddd 0 sg13g2_buf_1
Xbuf_t0 trim0 t0 vddd 0 sg13g2_buf_1
Xbuf_te test_en ten_in vddd 0 sg13g2_buf_1

* output ammeters
Visink0 isink0 load0 0
Visink1 isink1 load1 0
Visink2 isink2 load2 0
Visink3 isink3 load3 0
Vitest itest loadt 0
Viptat iptat loadptat 0
Visource0 isource0 loadp0 0
Visource1 isource1 loadp1 0

* 2 pF at each pin
Cload0 load0 0 2p
Cload1 load1 0 2p
Cload2 load2 0 2p
Cload3 load3 0 2p
Cloadt loadt 0 2p
Cloadptat loadptat 0 2p
Cloadp0 loadp0 0 2p
Cloadp1 loadp1 0 2p

* hold sources behind 1 kOhm, sinks at 0.5 V and sources at vdd - 0.5 V
Rhold0 load0 hold_sink 1k
Rhold1 load1 hold_sink 1k
Rhold2 load2 hold_sink 1k
Rhold3 load3 hold_sink 1k
Rholdt loadt hold_sink 1k
Rholdptat loadptat hold_sink 1k
Rholdp0 loadp0 hold_source 1k
Rholdp1 loadp1 hold_source 1k
Vhold_sink hold_sink 0 0.5
Vhold_source vsup hold_source 0.5
.ends krevo_fixture

* the macro in the fixture
.subckt krevo_tb vsup vddd pdn_in sb_in t4 t3 t2 t1 t0 ten_in
Xfix vsup vddd pdn_in sb_in t4 t3 t2 t1 t0 ten_in vdd pd_n standby trim4 trim3 trim2 trim1 trim0 test_en
+ isink0 isink1 isink2 isink3 isource0 isource1 itest iptat krevo_fixture
Xdut vdd 0 pd_n standby trim4 trim3 trim2 trim1 trim0 test_en
+ isink0 isink1 isink2 isink3 isource0 isource1 itest iptat krevo_bias
.ends krevo_tb

* The top with ammeters in the array pin (the core current) and in the
* injector pin, written by bench/split.tcl into build/bench. A drawn top is
* flat and keeps no device of its own to probe, so the startup bench reads
* these instead. Decks that use it include build/bench/krevo_split.spice.
.subckt krevo_tb_split vsup vddd pdn_in sb_in t4 t3 t2 t1 t0 ten_in
Xfix vsup vddd pdn_in sb_in t4 t3 t2 t1 t0 ten_in vdd pd_n standby trim4 trim3 trim2 trim1 trim0 test_en
+ isink0 isink1 isink2 isink3 isource0 isource1 itest iptat krevo_fixture
Xdut vdd 0 pd_n standby trim4 trim3 trim2 trim1 trim0 test_en
+ isink0 isink1 isink2 isink3 isource0 isource1 itest iptat krevo_split
.ends krevo_tb_split
