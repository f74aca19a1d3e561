* jacana-wake wake: the whole circuit with its sequencer and a 500 MHz tone, CNT = 10

.include $ROOT/bench/wake_circuit.spice

* Sequencer with CNT = 10 (CNT3..CNT0 = 1010)
xseq clk rst_n en 0 vdd 0 vdd bias_en clamp ready vdd 0 jw_seq_ngspice

.control
set num_threads=1
tran 10p 1.3u 0 20p
wrdata wake.txt v(out) v(in) v(en) v(ready)
.endc

.end
