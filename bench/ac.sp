* jacana-wake ac: gain and input match

.include $ROOT/spice/jacana_wake.spice
.include $ROOT/bench/board.spice

* Supply and controls: on, clamp released
vdd vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
vclamp clamp 0 0

* 50 ohm port, shunt, macro, mixer load
vsrc src 0 dc 0 ac 1
rport src in 50
xshunt in 0 jw_shunt
xdut vdd 0 in out bias_en clamp jacana_wake
xload out 0 jw_mixer_load

.control
set num_threads=1

* Headroom: DC levels of the core's inner nodes
op
let p_v = v(xdut.p)
let x_v = v(xdut.xcore.x)
let q_v = v(xdut.q)
let outi_v = v(xdut.outi)
let g7_v = v(xdut.g7)
let vbc_v = v(xdut.vbc)
let y_v = v(xdut.xcore.y)
let gq_v = v(xdut.gq)
let qg_v = v(xdut.qg)
let vbp_v = v(xdut.vbp)
print p_v x_v q_v outi_v g7_v vbc_v y_v gq_v qg_v vbp_v

* Band figures on a 5 MHz grid
ac lin 181 100meg 1g

* Gain from the IN pin, reflection at IN
let gain = db(v(out) / v(in))
let s11 = db((2 * v(in) - v(src)) / v(src))
meas ac gain_min_db min gain from=100meg to=1g
meas ac gain_500m_db find gain at=500meg
meas ac gain_1g_db find gain at=1g
meas ac in_500m_db find vdb(in) at=500meg
meas ac s11_max_db max s11 from=100meg to=1g
meas ac s11_500m_db find s11 at=500meg

* Record this run's wall and CPU time
shell python3 $ROOT/scripts/bench_times.py mark
.endc

.end
