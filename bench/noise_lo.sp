* jacana-wake noise_lo: noise figure in low gain, and the gain step it is held against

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
.param gain_lo=1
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

* Gain step at 500 MHz, high minus low
alterparam gain_lo=0
reset
ac lin 1 500meg 500meg
let gain_hi = db(v(out) / v(in))
alterparam gain_lo=1
reset
ac lin 1 500meg 500meg
let step_db = ac1.gain_hi - db(v(out) / v(in))
print step_db > step.txt

* Noise at OUT in low gain, 10 MHz grid; the spectrum is the plot before the integrated one
noise v(out) vsrc lin 91 100meg 1g 1
setplot previous
write noise_lo.raw

* Record this run's wall and CPU time
shell python3 $ROOT/scripts/bench_times.py mark
.endc

.end
