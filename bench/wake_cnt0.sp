* jacana-wake wake at the shortest count: the whole circuit with its sequencer, CNT = 0

.include $ROOT/bench/wake_circuit.spice

* Sequencer with CNT = 0, so the clamp is held for the sequencer's floor
xseq clk rst_n en 0 0 0 0 bias_en clamp ready vdd 0 jw_seq_ngspice

.control
set num_threads=1
tran 10p 1.3u 0 20p
wrdata wake.txt v(out) v(in) v(en) v(ready)
.endc

.end
