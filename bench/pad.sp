* jacana-wake pad: match, stability and noise behind the kit's analog pads in both gain modes

.include $ROOT/spice/jacana_wake.spice
.include $ROOT/bench/board.spice

* Supply and controls: on, clamp released
vdd vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
vclamp clamp 0 0

* Gain mode: 0 high gain, 1 low gain
.param gain_lo=0
vgain_lo gain_lo 0 {gain_lo * vdd}

* Pad, shunt and macro; the minimum-ESD pad first
.param pad_pairs=1 pad_metal={pad_minesd_metal}
vport1 in 0 dc 0 ac 1 portnum 1 z0 50
xpad in vdd 0 jw_pad pairs={pad_pairs} metal={pad_metal}
xshunt in 0 jw_shunt
xdut vdd 0 in out bias_en clamp gain_lo jacana_wake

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

* Low gain: the same three runs
alterparam gain_lo=1
alterparam pad_pairs=1
alterparam pad_metal={pad_minesd_metal}
reset
sp lin 91 100meg 1g
let s11 = db(s_1_1)
meas sp s11_minesd_lo_db max s11
noise v(out) vport1 lin 91 100meg 1g 1
setplot noise5
write noise_minesd_lo.raw
alterparam out_ohms=50
alterparam out_cap=1e-18
reset
sp dec 40 10meg 10g
let delta = s_1_1 * s_2_2 - s_1_2 * s_2_1
let mu = (1 - abs(s_1_1)^2) / (abs(s_2_2 - conj(s_1_1) * delta) + abs(s_1_2 * s_2_1))
meas sp mu_minesd_lo min mu
alterparam out_ohms=500
alterparam out_cap=0.5p
alterparam pad_pairs=5
alterparam pad_metal={pad_esd_metal}
reset
sp lin 91 100meg 1g
let s11 = db(s_1_1)
meas sp s11_esd_lo_db max s11
noise v(out) vport1 lin 91 100meg 1g 1
setplot noise7
write noise_esd_lo.raw

* Capacitance at IN that keeps S11 at -8 dB or below over the band, in each mode, with no pad: the
* pad's diodes shrink to nothing and its metal becomes the added capacitance, in 100 fF steps,
* interpolated where S11 crosses -8 dB
alterparam pad_pairs=1e-6
setplot const
let found = 0
let below_ff = 0
let below_db = 0
let tolerated = 0
let metal = 0
let cap_tolerated_ff = 0
let cap_tolerated_lo_ff = 0
foreach mode 0 1
  alterparam gain_lo=$mode
  let const.found = 0
  let const.below_ff = 0
  let const.below_db = -100
  foreach added 0 100 200 300 400 500 600 700 800 900 1000 1200 1500 2000
    if const.found = 0
      setplot const
      let metal = $added * 1e-15
      alterparam pad_metal = $&metal
      reset
      sp lin 91 100meg 1g
      let s11 = db(s_1_1)
      meas sp worst max s11
      if worst > -8
        let const.found = 1
        let const.tolerated = const.below_ff + ($added - const.below_ff) * (-8 - const.below_db) / (worst - const.below_db)
        if $added = 0
          let const.tolerated = 0
        end
      else
        let const.below_ff = $added
        let const.below_db = worst
      end
      destroy all
    end
  end
  if const.found = 0
    echo "pad: S11 stays under -8 dB with 2 pF at IN in mode $mode"
    let const.tolerated = 2000
  end
  if $mode = 0
    let const.cap_tolerated_ff = const.tolerated
  else
    let const.cap_tolerated_lo_ff = const.tolerated
  end
end
setplot const
print cap_tolerated_ff cap_tolerated_lo_ff

* Record this run's wall and CPU time
shell python3 $ROOT/scripts/bench_times.py mark
.endc

.end
