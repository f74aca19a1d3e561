* jacana-wake compression in low gain for the datasheet plot: 500 MHz tone swept to 0 dBm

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
.param amp=20m
vsrc src 0 dc 0 sin(0 {amp} 500meg)
rport src in 50
xshunt in 0 jw_shunt
xdut vdd 0 in out bias_en clamp gain_lo jacana_wake
xload out 0 jw_mixer_load

.control
set num_threads=1
set wr_singlescale

* The sign-off's low-gain levels and 0 dBm, one run a level from the operating point. From -18 dBm
* the even-order products move the slow DC paths, so the last ten tone periods are read after 380 ns.
foreach dbm -30 -18 -12 -9 -6 -3 0
  let peak = sqrt(8 * 50 * 1e-3 * 10^($dbm / 10))
  alterparam amp = $&peak
  reset
  if $dbm < -28
    tran 40p 150n 0 40p
  else
    tran 40p 400n 0 40p
  end
  linearize v(in) v(out)
  wrdata compression_{$dbm}.txt v(in) v(out)
  destroy all
end
.endc

.end
