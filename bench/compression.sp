* jacana-wake compression: 500 MHz tone swept in level, amplifier on

.include $ROOT/spice/jacana_wake.spice
.include $ROOT/bench/board.spice

* Supply and controls: on, clamp released
vdd vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
vclamp clamp 0 0

* Gain mode: 0 high gain, 1 low gain
.param gain_lo=0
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

* One run a level from the operating point. Even-order products move R_T C_T, R5 C5, GQ and the
* servo, so the last ten tone periods of a level near P1dB are read after 380 ns; at ss_cold the
* gain near P1dB is then within 0.1 dB of its value after 1 us. The two lowest levels hardly move
* those nodes and are read after 130 ns. P1dB lies between -24 and -18 dBm at every corner, so the
* sweep needs no level between -30 and -24 dBm, and -15 dBm leaves room for a stronger output stage.
* A 40 ps cap reads P1dB as 20 ps did.
foreach dbm -40 -30 -24 -21 -18 -15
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

* Record this run's wall and CPU time
shell python3 $ROOT/scripts/bench_times.py mark
.endc

.end
