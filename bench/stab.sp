* jacana-wake stab: Edwards-Sinsky mu, and ringing after a kick

.include $ROOT/spice/jacana_wake.spice
.include $ROOT/bench/board.spice

* Supply and controls: on, then clamped from 2 us (the wake's clamped state)
vdd vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
vclamp clamp_d 0 pwl(0 0 2u 0 2.00015u {vdd})
rclamp clamp_d clamp 1k

* Gain mode: 0 high gain, 1 low gain
.param gain_lo=0
vgain_lo gain_lo 0 {gain_lo * vdd}

* Two 50 ohm ports: IN with the shunt, OUT
vport1 in 0 dc 0 ac 1 portnum 1 z0 50
xshunt in 0 jw_shunt
xdut vdd 0 in out bias_en clamp gain_lo jacana_wake
vport2 out 0 dc 0 ac 0 portnum 2 z0 50

* Current kicks into Q and G5: 0.1 mA for 1 ns at 0.1 us in each state
ikick_q 0 xdut.q pulse(0 0.1m 0.1u 100p 100p 1n 2u)
ikick_g5 0 xdut.g5 pulse(0 0.1m 0.1u 100p 100p 1n 2u)

.control
set num_threads=1

* mu over 10 MHz to 10 GHz
sp dec 40 10meg 10g
let delta = s_1_1 * s_2_2 - s_1_2 * s_2_1
let mu = (1 - abs(s_1_1)^2) / (abs(s_2_2 - conj(s_1_1) * delta) + abs(s_1_2 * s_2_1))
meas sp mu_min min mu
meas sp mu_min_freq min_at mu

* Kick with the clamp released, then with the clamp held; read 1.7 to 1.9 us after each kick
* The ringing has decayed long before the window, so a 200 ps cap reads the kick as 50 ps did.
tran 10p 4u 0 200p
meas tran pp_outi_on pp v(xdut.outi) from=1.8u to=2u
meas tran pp_q_on pp v(xdut.q) from=1.8u to=2u
meas tran pp_g5_on pp v(xdut.g5) from=1.8u to=2u
meas tran pp_outi_clamped pp v(xdut.outi) from=3.8u to=4u
meas tran pp_q_clamped pp v(xdut.q) from=3.8u to=4u
meas tran pp_g5_clamped pp v(xdut.g5) from=3.8u to=4u

* Worst of the six
let kick = pp_outi_on
foreach name pp_q_on pp_g5_on pp_outi_clamped pp_q_clamped pp_g5_clamped
  if $name > kick
    let kick = $name
  end
end
let kick_pp_mv = 1e3 * kick
print kick_pp_mv

* Record this run's wall and CPU time
shell python3 $ROOT/scripts/bench_times.py mark
.endc

.end
