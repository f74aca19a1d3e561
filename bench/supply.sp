* jacana-wake supply: power-down current, then active power

.include $ROOT/spice/jacana_wake.spice
.include $ROOT/bench/board.spice

* Supply
vdd vdd 0 {vdd}

* Controls as a standard cell drives them: 150 ps edges through 1 kohm
* Power-down until 6 us (BIAS_EN low, CLAMP high), on at 6 us, clamp released at 6.5 us.
vbias_en bias_en_d 0 pwl(0 0 6u 0 6.00015u {vdd})
rbias_en bias_en_d bias_en 1k
vclamp clamp_d 0 pwl(0 {vdd} 6.5u {vdd} 6.50015u 0)
rclamp clamp_d clamp 1k

* Gain mode: 0 high gain, 1 low gain, and low gain in any case from 9 us
.param gain_lo=0
vgain_lo gain_lo_d 0 pwl(0 {gain_lo * vdd} 9u {gain_lo * vdd} 9.00015u {vdd})
rgain_lo gain_lo_d gain_lo 1k

* Quiet 50 ohm port, shunt, macro, mixer load
rport in 0 50
xshunt in 0 jw_shunt
xdut vdd 0 in out bias_en clamp gain_lo jacana_wake
xload out 0 jw_mixer_load

* Speed-up switches of the bias, which must be off once the clamp is released
.save v(vdd) i(vdd)
.save @m.xdut.xbias.xmset.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xms5s.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xbias.xms5x.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmsqs.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xbias.xmsqx.msky130_fd_pr__nfet_01v8[id]

.control
set num_threads=1
tran 2n 10u

* Supply current into the macro (the control sources feed only gates)
meas tran sleep_a avg i(vdd) from=5u to=6u
meas tran active_a avg i(vdd) from=8.5u to=9u
meas tran supply_v avg v(vdd) from=8.5u to=9u
let sleep_ua = -sleep_a * 1e6
let active_ma = -active_a * 1e3
let active_mw = active_ma * supply_v
print sleep_ua

* Current through the clamp speed-up switches with the amplifier on
let speedup = abs(@m.xdut.xbias.xmset.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbias.xms5s.msky130_fd_pr__pfet_01v8[id])
let speedup = speedup + abs(@m.xdut.xbias.xms5x.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbias.xmsqs.msky130_fd_pr__nfet_01v8[id])
let speedup = speedup + abs(@m.xdut.xbias.xmsqx.msky130_fd_pr__nfet_01v8[id])
meas tran speedup_a avg speedup from=8.5u to=9u
let speedup_ua = speedup_a * 1e6
print speedup_ua
print active_ma
print active_mw

* Power in low gain against the power before 9 us
meas tran active_lo_a avg i(vdd) from=9.5u to=10u
let active_lo_mw = -active_lo_a * 1e3 * supply_v
let power_ratio_lo = active_lo_mw / active_mw
print active_lo_mw power_ratio_lo

* Record this run's wall and CPU time
shell python3 $ROOT/scripts/bench_times.py mark
.endc

.end
