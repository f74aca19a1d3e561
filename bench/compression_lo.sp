* jacana-wake compression_lo: 500 MHz tone swept in level, amplifier on in low gain

.include $ROOT/spice/jacana_wake.spice
.include $ROOT/bench/board.spice

* Supply and controls: on, clamp released
vdd vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
vclamp clamp 0 0

* Gain mode: 0 high gain, 1 low gain
.param gain_lo=1
vgain_lo gain_lo 0 {gain_lo * vdd}

* Tone from the 50 ohm port; amp is the open-circuit peak, P = amp^2 / (8 * 50)
.param amp=6.325m
vsrc src 0 dc 0 sin(0 {amp} 500meg)
rport src in 50
xshunt in 0 jw_shunt
xdut vdd 0 in out bias_en clamp gain_lo jacana_wake
xload out 0 jw_mixer_load

.control
set num_threads=1
set wr_singlescale

* One run a level from the operating point, as in the high-gain sweep. The low-gain P1dB lies near
* -9 dBm at every corner (-7.6 to -10.1 on the schematic), so the sweep reads -30 dBm, where the gain
* is flat to 0.1 dB up to -18 dBm, and then -12, -9 and -6 dBm after 280 ns, where the even-order
* products have moved the slow DC paths; the row's 9 dB of margin does not need the 380 ns of the
* high-gain sweep.
foreach dbm -30 -12 -9 -6
  let peak = sqrt(8 * 50 * 1e-3 * 10^($dbm / 10))
  alterparam amp = $&peak
  reset
  if $dbm < -28
    tran 40p 150n 0 40p
  else
    tran 40p 300n 0 40p
  end
  linearize v(in) v(out)
  wrdata compression_{$dbm}.txt v(in) v(out)
  destroy all
end

* Record this run's wall and CPU time
shell python3 $ROOT/scripts/bench_times.py mark
.endc

.end
