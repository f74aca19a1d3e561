* jacana-wake plots: gain and input match over the band in both gain modes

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
set wr_singlescale
set wr_vecnames

* High gain, band on the sign-off's 5 MHz grid
ac lin 181 100meg 1g
let gain = db(v(out) / v(in))
let s11 = db((2 * v(in) - v(src)) / v(src))
meas ac gain_min_db min gain from=100meg to=1g
meas ac gain_500m_db find gain at=500meg
meas ac s11_max_db max s11 from=100meg to=1g
wrdata plot_ac.txt gain s11

* Low gain on the same grid
alterparam gain_lo=1
reset
ac lin 181 100meg 1g
let gain = db(v(out) / v(in))
let s11 = db((2 * v(in) - v(src)) / v(src))
meas ac gain_lo_500m_db find gain at=500meg
meas ac s11_lo_max_db max s11 from=100meg to=1g
wrdata plot_ac_lo.txt gain s11
let step_db = ac1.gain_500m_db - gain_lo_500m_db
print step_db
.endc

.end
