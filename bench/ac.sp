* jacana-wake ac: gain and input match in both gain modes, and the gain step

.include $ROOT/spice/jacana_wake.spice
.include $ROOT/bench/board.spice

* Supply and controls: on, clamp released
vdd vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
vclamp clamp 0 0

* Gain mode: 0 high gain, 1 low gain
.param gain_lo=0
vgain_lo gain_lo 0 {gain_lo * vdd}

* 50 ohm port, shunt, macro, mixer load
vsrc src 0 dc 0 ac 1
rport src in 50
xshunt in 0 jw_shunt
xdut vdd 0 in out bias_en clamp gain_lo jacana_wake
xload out 0 jw_mixer_load

.control
set num_threads=1

* Headroom: DC levels of the core's inner nodes
op
let p_v = v(xdut.p)
let x_v = v(xdut.x)
let q_v = v(xdut.q)
let outi_v = v(xdut.outi)
let g7_v = v(xdut.g7)
let vbc_v = v(xdut.vbc)
let y_v = v(xdut.xcore.y)
let gq_v = v(xdut.gq)
let qg_v = v(xdut.qg)
let vbp_v = v(xdut.vbp)
let s2_v = v(xdut.s2)
let s3_v = v(xdut.s3)
let g5_v = v(xdut.g5)
print p_v x_v q_v outi_v g7_v vbc_v y_v gq_v qg_v vbp_v s2_v s3_v g5_v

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

* Low gain: DC levels of the signal path against high gain's, then the band figures
alterparam gain_lo=1
reset
op
let shift = unitvec(7)
let shift[0] = abs(v(xdut.p) - op1.p_v)
let shift[1] = abs(v(xdut.s2) - op1.s2_v)
let shift[2] = abs(v(xdut.s3) - op1.s3_v)
let shift[3] = abs(v(xdut.q) - op1.q_v)
let shift[4] = abs(v(xdut.g5) - op1.g5_v)
let shift[5] = abs(v(xdut.outi) - op1.outi_v)
let shift[6] = abs(v(xdut.g7) - op1.g7_v)
let dc_shift_mv = 1000 * vecmax(shift)
let p_lo_v = v(xdut.p)
let s2_lo_v = v(xdut.s2)
let s3_lo_v = v(xdut.s3)
let q_lo_v = v(xdut.q)
let g5_lo_v = v(xdut.g5)
let outi_lo_v = v(xdut.outi)
let g7_lo_v = v(xdut.g7)
print dc_shift_mv p_lo_v s2_lo_v s3_lo_v q_lo_v g5_lo_v outi_lo_v g7_lo_v
ac lin 181 100meg 1g
let gain = db(v(out) / v(in))
let s11 = db((2 * v(in) - v(src)) / v(src))
meas ac gain_lo_min_db min gain from=100meg to=1g
meas ac gain_lo_500m_db find gain at=500meg
meas ac s11_lo_max_db max s11 from=100meg to=1g
let step_db = ac1.gain_500m_db - gain_lo_500m_db
print step_db

* Record this run's wall and CPU time
shell python3 $ROOT/scripts/bench_times.py mark
.endc

.end
