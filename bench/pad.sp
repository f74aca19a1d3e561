* jacana-wake pad: match, stability and noise behind the kit's analog pads

.include $ROOT/spice/jacana_wake.spice
.include $ROOT/bench/board.spice

* Supply and controls: on, clamp released
vdd vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
vclamp clamp 0 0

* Pad, shunt and macro; the minimum-ESD pad first
.param pad_pairs=1 pad_metal={pad_minesd_metal}
vport1 in 0 dc 0 ac 1 portnum 1 z0 50
xpad in vdd 0 jw_pad pairs={pad_pairs} metal={pad_metal}
xshunt in 0 jw_shunt
xdut vdd 0 in out bias_en clamp jacana_wake

* The mixer load as a noiseless 500 ohm port with 0.5 pF beside it; 50 ohm and no capacitor for mu
.param out_ohms=500 out_cap=0.5p
vport2 out 0 dc 0 ac 0 portnum 2 z0={out_ohms}
cout out 0 {out_cap}

* One diode pair alone at 0 V, for the capacitance check
vcheck check 0 dc 0 ac 1
xcheck check 0 0 jw_pad pairs=1 metal=0

.control
set num_threads=1
set filetype=ascii

* Diode pair at 0 V
ac lin 1 1g 1g
let pair_ff = -1e15 * imag(i(vcheck)) / (2 * pi * 1e9)
print pair_ff

* Minimum-ESD pad: S11 on a 10 MHz grid, then the noise behind it
sp lin 91 100meg 1g
let s11 = db(s_1_1)
meas sp s11_minesd_db max s11
meas sp s11_minesd_freq max_at s11
noise v(out) vport1 lin 91 100meg 1g
setplot noise1
write noise_minesd.raw
setplot sp1

* Minimum-ESD pad, both ports 50 ohm: Edwards-Sinsky mu from 10 MHz to 10 GHz
alterparam out_ohms=50
alterparam out_cap=1e-18
reset
sp dec 40 10meg 10g
let delta = s_1_1 * s_2_2 - s_1_2 * s_2_1
let mu = (1 - abs(s_1_1)^2) / (abs(s_2_2 - conj(s_1_1) * delta) + abs(s_1_2 * s_2_1))
meas sp mu_minesd min mu
meas sp mu_minesd_freq min_at mu

* Five-pair ESD pad with the mixer load: S11 and noise
alterparam out_ohms=500
alterparam out_cap=0.5p
alterparam pad_pairs=5
alterparam pad_metal={pad_esd_metal}
reset
sp lin 91 100meg 1g
let s11 = db(s_1_1)
meas sp s11_esd_db max s11
noise v(out) vport1 lin 91 100meg 1g
setplot noise3
write noise_esd.raw

* Record this run's wall and CPU time
shell python3 $ROOT/scripts/bench_times.py mark
.endc

.end
