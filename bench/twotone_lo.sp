* jacana-wake twotone_lo: IM3 of two equal tones at 500 and 510 MHz, amplifier on in low gain

.include $ROOT/spice/jacana_wake.spice
.include $ROOT/bench/board.spice

* Supply and controls: on, clamp released
vdd vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
vclamp clamp 0 0

* Gain mode: 0 high gain, 1 low gain
.param gain_lo=1
vgain_lo gain_lo 0 {gain_lo * vdd}

* Two equal tones from the 50 ohm port; amp is each tone's open-circuit peak, P = amp^2 / (8 * 50)
.param amp=2m
vtone1 src mid dc 0 sin(0 {amp} 500meg)
vtone2 mid 0 dc 0 sin(0 {amp} 510meg)
rport src in 50
xshunt in 0 jw_shunt
xdut vdd 0 in out bias_en clamp gain_lo jacana_wake
xload out 0 jw_mixer_load

.control
set num_threads=1
set wr_singlescale

* One run a level: 120 ns for the slow DC paths, as in high gain, then one whole 100 ns beat period. Low gain
* lifts IIP3 by about the step, so the levels sit 20 dB above the high-gain sweep's, where IM3 is
* near -60 dBc and 20 ps steps read it.
foreach dbm -30 -25
  let peak = sqrt(8 * 50 * 1e-3 * 10^($dbm / 10))
  alterparam amp = $&peak
  reset
  tran 20p 220n 120n 20p
  linearize v(in) v(out)
  wrdata twotone_{$dbm}.txt v(in) v(out)
  destroy all
end

* Record this run's wall and CPU time
shell python3 $ROOT/scripts/bench_times.py mark
.endc

.end
