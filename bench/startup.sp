* jacana-wake startup: bias start on a supply ramp and on enable

.include $ROOT/spice/jacana_wake.spice
.include $ROOT/bench/board.spice

* Supply: 100 us ramp from 0, then steady
vdd vdd 0 pwl(0 0 100u {vdd})

* Controls as the sequencer drives them, through a standard cell's 1 kohm. BIAS_EN follows the
* supply, the clamp opens 400 ns after the ramp, then 20 us of power-down (BIAS_EN low, CLAMP
* high) from 120 us and a second wake at 140 us.
vbias_en bias_en_drv 0 pwl(0 0 100u {vdd} 120u {vdd} 120.00015u 0 140u 0 140.00015u {vdd})
vclamp clamp_drv 0 pwl(0 0 100u {vdd} 100.4u {vdd} 100.40015u 0 120u 0 120.00015u {vdd}
+ 140.4u {vdd} 140.40015u 0)
rbias_en bias_en_drv bias_en 1k
rclamp clamp_drv clamp 1k

* Gain mode: 0 high gain, 1 low gain
.param gain_lo=0
vgain_lo gain_lo 0 {gain_lo * vdd}

* 50 ohm port, shunt, macro, mixer load
vsrc src 0 dc 0
rport src in 50
xshunt in 0 jw_shunt
xdut vdd 0 in out bias_en clamp gain_lo jacana_wake
xload out 0 jw_mixer_load

* Iref is the current in R_B's body, the MB branch, which the start-up never feeds. The start-up
* leg is the pull-up into SX plus the injector.
.save v(vdd) v(bias_en)
.save @r.xdut.xbias.xrb.x0.rbody[i]
.save @m.xdut.xbias.xmsp2.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmsi.msky130_fd_pr__nfet_01v8[id]

.control
set num_threads=1
tran 20n 141.2u 0 200n

* Read the reference branch and sum the start-up leg
let iref_ua = 1e6 * abs(@r.xdut.xbias.xrb.x0.rbody[i])
let leg_now_ua = 1e6 * (abs(@m.xdut.xbias.xmsp2.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbias.xmsi.msky130_fd_pr__nfet_01v8[id]))

* Read Iref 10 us after the ramp and 1 us after BIAS_EN rises; a sentinel shows a measure that failed
let ramp_iref_ua = -1
let enable_iref_ua = -1
let leg_ramp_ua = -1
let leg_enable_ua = -1
meas tran ramp_iref_ua find iref_ua at=110u
meas tran leg_ramp_ua find leg_now_ua at=110u
meas tran enable_iref_ua find iref_ua at=141u
meas tran leg_enable_ua find leg_now_ua at=141u
if ramp_iref_ua < 0 | enable_iref_ua < 0 | leg_ramp_ua < 0 | leg_enable_ua < 0
  echo "error: a start-up measure did not run"
  quit 1
end

* Report the worse start-up leg
let leg_ua = leg_ramp_ua
if leg_enable_ua > leg_ramp_ua
  let leg_ua = leg_enable_ua
end
echo "leg_ua = $&leg_ua"

* Record this run's wall and CPU time
shell python3 $ROOT/scripts/bench_times.py mark
.endc

.end
