* jacana-wake noise: noise figure and the cancellation shares

* The leaves are included for the core's own configuration, where jw_core alone is a cell;
* the macro's configuration lists every leaf and drops these copies.

.include $ROOT/spice/jacana_wake.spice
.include $ROOT/build/netlist/jw_couple.spice
.include $ROOT/build/netlist/jw_bias.spice
.include $ROOT/build/netlist/jw_clamp.spice
.include $ROOT/build/netlist/jw_ctl.spice
.include $ROOT/build/netlist/jw_step.spice
.include $ROOT/bench/board.spice

* Supply and controls: on, clamp released
vdd vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
vclamp clamp 0 0

* Gain mode: 0 high gain, 1 low gain
.param gain_lo=0
vgain_lo gain_lo 0 {gain_lo * vdd}

* The port resistor is noiseless: the post script adds the source's noise at 290 K.
vsrc src 0 dc 0 ac 1
rport src in 50 noisy=0
xshunt in 0 jw_shunt
xdut vdd 0 in out bias_en clamp gain_lo jacana_wake
xload out 0 jw_mixer_load

.control
set num_threads=1
set filetype=ascii

* Noise at OUT, at P (no cancellation of M1) and at Q (before the second pair), 10 MHz grid
noise v(out) vsrc lin 91 100meg 1g 1
setplot noise1
write noise_out.raw
noise v(xdut.p) vsrc lin 91 100meg 1g 1
setplot noise3
write noise_p.raw
noise v(xdut.q) vsrc lin 91 100meg 1g 1
setplot noise5
write noise_q.raw

* DC levels of the signal path in both gain modes; under mismatch M3R no longer matches M3 exactly
setplot const
let q_hi = 0
let s2_hi = 0
let g7_hi = 0
let outi_hi = 0
op
let const.q_hi = v(xdut.q)
let const.s2_hi = v(xdut.s2)
let const.g7_hi = v(xdut.g7)
let const.outi_hi = v(xdut.outi)
alterparam gain_lo=1
reset
op
let shift = unitvec(4)
let shift[0] = abs(v(xdut.q) - const.q_hi)
let shift[1] = abs(v(xdut.s2) - const.s2_hi)
let shift[2] = abs(v(xdut.g7) - const.g7_hi)
let shift[3] = abs(v(xdut.outi) - const.outi_hi)
let dc_shift_mv = 1000 * vecmax(shift)
print dc_shift_mv

* Record this run's wall and CPU time
shell python3 $ROOT/scripts/bench_times.py mark
.endc

.end
