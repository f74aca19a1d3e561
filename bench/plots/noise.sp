* jacana-wake plots: noise at OUT from 10 kHz to 1 GHz in both gain modes

.include $ROOT/spice/jacana_wake.spice
.include $ROOT/bench/board.spice

* Supply and controls: on, clamp released
vdd vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
vclamp clamp 0 0

* Gain mode: 0 high gain, 1 low gain
.param gain_lo=0
vgain_lo gain_lo 0 {gain_lo * vdd}

* The port resistor is noiseless: the plot script adds the source's noise at 290 K.
vsrc src 0 dc 0 ac 1
rport src in 50 noisy=0
xshunt in 0 jw_shunt
xdut vdd 0 in out bias_en clamp gain_lo jacana_wake
xload out 0 jw_mixer_load

.control
set num_threads=1
set filetype=ascii
set wr_singlescale
set wr_vecnames

* Every device's share is kept, so that the flicker parts can be told from the white ones
noise v(out) vsrc dec 20 10k 1g 1
setplot noise1
write plot_noise.raw

* Gain from the IN pin and the port's share at IN against a matched input, on the same grid
ac dec 20 10k 1g
let gain = db(v(out) / v(in))
let port = db(2 * v(in) / v(src))
wrdata plot_noise_gain.txt gain port

* Gain at 500 MHz in high gain, for the step. It is kept in const, where the vector must be made first,
* because an assignment to a new vector of another plot fails silently.
setplot const
let gain_hi = 0
ac lin 1 500meg 500meg
let const.gain_hi = db(v(out) / v(in))

* Low gain: the same runs, then the step at 500 MHz, high minus low
alterparam gain_lo=1
reset
noise v(out) vsrc dec 20 10k 1g 1
setplot previous
write plot_noise_lo.raw
ac dec 20 10k 1g
let gain = db(v(out) / v(in))
let port = db(2 * v(in) / v(src))
wrdata plot_noise_gain_lo.txt gain port
ac lin 1 500meg 500meg
let step_db = const.gain_hi - db(v(out) / v(in))
print step_db > step.txt
print step_db
.endc

.end
