* Wake bench circuit: supply, clock, EN, tone, port, macro and load

.include $ROOT/spice/jacana_wake.spice
.include $ROOT/bench/board.spice
.include $ROOT/spice/jw_seq_cosim.inc

* Supply
vdd vdd 0 {vdd}

* 32 MHz clock with 100 ps edges, rising at 10 ns and every 31.25 ns after
vclk clk 0 pulse(0 {vdd} 10n 100p 100p 15.525n 31.25n)
vrst_n rst_n 0 {vdd}

* Gain mode, held through the wake: 0 high gain, 1 low gain
.param gain_lo=0
vgain_lo gain_lo 0 {gain_lo * vdd}

* EN rises 0.3 ns after the rising edge at 72.5 ns, the synchroniser's worst case
ven en 0 pwl(0 0 72.8n 0 72.9n {vdd})

* Tone of -40 dBm available from the 50 ohm port: 6.325 mV peak open circuit, Vpk^2 / (8 Rs)
vsrc src 0 sin(0 6.325m 500meg)
rport src in 50
xshunt in 0 jw_shunt
xdut vdd 0 in out bias_en clamp gain_lo jacana_wake
xload out 0 jw_mixer_load
