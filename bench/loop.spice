Krevo core loop gain
* The default solver, since KLU missed this deck's operating point on the
* schematic at slow
.option method=gear reltol=1e-4 sparse

* The loop is broken at the gate of the core's wide device (vpgm), which is
* closed at DC by a 1 GH choke and driven in AC through 1 F. The other leaves
* load vpg and vng as they do in the macro, and pd_n and the trim bits come
* through kit buffers on vddd.
Vsup vdd 0 {vdd}
Vddd vddd 0 {vddd}
Xbuf_pd pd_n vddd vddd 0 sg13g2_buf_1
Xbuf_t4 trim4 vddd vddd 0 sg13g2_buf_1
Xbuf_t3 trim3 0 vddd 0 sg13g2_buf_1
Xbuf_t2 trim2 0 vddd 0 sg13g2_buf_1
Xbuf_t1 trim1 0 vddd 0 sg13g2_buf_1
Xbuf_t0 trim0 0 vddd 0 sg13g2_buf_1
Xbuf_te test_en 0 vddd 0 sg13g2_buf_1

Xinputs vdd 0 pd_n test_en pd pd_b ten ten_b krevo_inputs
Xcore vdd 0 vpg vpgm vng rs pd pd_b krevo_core
Xrtrim rs vdd 0 trim4 trim3 trim2 trim1 trim0 pd_b krevo_rtrim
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
