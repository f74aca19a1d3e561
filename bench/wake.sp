* jacana-wake wake: the whole circuit with its sequencer and a 500 MHz tone

.include $ROOT/spice/jacana_wake.spice
.include $ROOT/bench/board.spice
.include $ROOT/spice/jw_seq_cosim.inc

* Supply
vdd vdd 0 {vdd}

* 32 MHz clock with 100 ps edges, rising at 10 ns and every 31.25 ns after
vclk clk 0 pulse(0 {vdd} 10n 100p 100p 15.525n 31.25n)
vrst_n rst_n 0 {vdd}

* EN rises 0.3 ns after the rising edge at 72.5 ns, the synchroniser's worst case
ven en 0 pwl(0 0 72.8n 0 72.9n {vdd})

* Sequencer with CNT = 10 (CNT3..CNT0 = 1010)
xseq clk rst_n en 0 vdd 0 vdd bias_en clamp ready vdd 0 jw_seq_ngspice

* Tone of -40 dBm available from the 50 ohm port (63.25 mV peak open circuit)
vsrc src 0 sin(0 63.25m 500meg)
rport src in 50
xshunt in 0 jw_shunt
xdut vdd 0 in out bias_en clamp jacana_wake
xload out 0 jw_mixer_load

.control
set num_threads=1
tran 10p 1.3u 0 20p
wrdata wake.txt v(out) v(in) v(en) v(ready)
.endc

.end
