* jacana-wake two-tone: third-order intermodulation at 500 and 510 MHz, amplifier on

.include $ROOT/spice/jacana_wake.spice
.include $ROOT/bench/board.spice

* Supply and controls: on, clamp released
vdd vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
vclamp clamp 0 0

* Gain mode: 0 high gain, 1 low gain
.param gain_lo=0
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

* One run a level: 120 ns for the slow DC paths, then one whole 100 ns beat period; 200 ns read
* IIP3 within 0.1 dB of 120 ns at tt, ss_hot and ff_hot
* Keep 10 ps steps at -50 dBm. At ff_hot IM3 is -80 dBc there, near a null of the cubic term, and
* 20 ps moved the slope of the lowest pair past its tolerance, so IIP3 was read from another pair,
* 0.55 dB lower. The higher levels, with IM3 at -73 dBc and above, take 20 ps steps.
foreach dbm -50 -45 -40
  let peak = sqrt(8 * 50 * 1e-3 * 10^($dbm / 10))
  alterparam amp = $&peak
  reset
  if $dbm < -47
    tran 10p 220n 120n 10p
  else
    tran 20p 220n 120n 20p
  end
  linearize v(in) v(out)
  wrdata twotone_{$dbm}.txt v(in) v(out)
  destroy all
end

* Record this run's wall and CPU time
shell python3 $ROOT/scripts/bench_times.py mark
.endc

.end
