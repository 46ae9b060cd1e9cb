Krevo core loop gain
* The default solver, since KLU missed this deck's operating point on the
* schematic at slow
.option method=gear reltol=1e-4 sparse
.include $ROOT/build/bench/krevo_split.spice

* The loop is broken at the gate of the core's wide device (vpgm), which is
* closed at DC by a 1 GH choke and driven in AC through 1 F. krevo_loop, from
* build/bench/krevo_split.spice, is the top with vpgm and vpg on ports of
* their own, so the other leaves load vpg and vng as they do in the macro.
* pd_n and the trim bits come through kit buffers on vddd, standby is low.
Vsup vdd 0 {vdd}
Vddd vddd 0 {vddd}
Xbuf_pd pd_n vddd vddd 0 sg13g2_buf_1
Xbuf_t4 trim4 vddd vddd 0 sg13g2_buf_1
Xbuf_t3 trim3 0 vddd 0 sg13g2_buf_1
Xbuf_t2 trim2 0 vddd 0 sg13g2_buf_1
Xbuf_t1 trim1 0 vddd 0 sg13g2_buf_1
Xbuf_t0 trim0 0 vddd 0 sg13g2_buf_1
Xbuf_te test_en 0 vddd 0 sg13g2_buf_1
Xbuf_sb standby 0 vddd 0 sg13g2_buf_1

Xloop vdd 0 pd_n standby trim4 trim3 trim2 trim1 trim0 test_en
+ sink0 sink1 sink2 sink3 source0 source1 test ptat vpgm vpg krevo_loop
Vsink sink0 0 0.5
Rsink1 sink1 sink0 1k
Rsink2 sink2 sink0 1k
Rsink3 sink3 sink0 1k
Rtest test sink0 1k
Rptat ptat sink0 1k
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
