* jacana-wake noise: noise figure and the cancellation shares

* The leaves are included for the core's own configuration, where jw_core alone is a cell;
* the macro's configuration lists every leaf and drops these copies.

.include $ROOT/spice/jacana_wake.spice
.include $ROOT/build/netlist/jw_couple.spice
.include $ROOT/build/netlist/jw_bias.spice
.include $ROOT/build/netlist/jw_clamp.spice
.include $ROOT/build/netlist/jw_ctl.spice
.include $ROOT/bench/board.spice

* Supply and controls: on, clamp released
vdd vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
vclamp clamp 0 0

* The port resistor is noiseless: the post script adds the source's noise at 290 K.
vsrc src 0 dc 0 ac 1
rport src in 50 noisy=0
xshunt in 0 jw_shunt
xdut vdd 0 in out bias_en clamp jacana_wake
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

* Record this run's wall and CPU time
shell python3 $ROOT/scripts/bench_times.py mark
.endc

.end
