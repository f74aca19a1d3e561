* jacana-wake gain_edge: a 500 MHz tone across a GAIN_LO edge, both ways

.include $ROOT/spice/jacana_wake.spice
.include $ROOT/bench/board.spice

* Supply and controls: on, clamp released
vdd vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
vclamp clamp 0 0

* GAIN_LO as a standard cell drives it: 150 ps edge through 1 kohm at 150 ns
.param lo_before=0
vgain_lo gain_lo_d 0 pwl(0 {lo_before * vdd} 150n {lo_before * vdd} 150.15n {(1 - lo_before) * vdd})
rgain_lo gain_lo_d gain_lo 1k

* Tone from the 50 ohm port; amp is the open-circuit peak, P = amp^2 / (8 * 50)
.param amp=20m
vsrc src 0 dc 0 sin(0 {amp} 500meg)
rport src in 50
xshunt in 0 jw_shunt
xdut vdd 0 in out bias_en clamp gain_lo jacana_wake
xload out 0 jw_mixer_load

.control
set num_threads=1
set wr_singlescale

* High to low gain with a -30 dBm tone, the AGC's case for a strong signal
alterparam lo_before=0
alterparam amp=20m
reset
tran 40p 300n 0 40p
linearize v(out) v(gain_lo)
wrdata edge_down.txt v(out) v(gain_lo)
destroy all

* Low to high gain with a -40 dBm tone
alterparam lo_before=1
alterparam amp=6.325m
reset
tran 40p 300n 0 40p
linearize v(out) v(gain_lo)
wrdata edge_up.txt v(out) v(gain_lo)
destroy all

* Record this run's wall and CPU time
shell python3 $ROOT/scripts/bench_times.py mark
.endc

.end
