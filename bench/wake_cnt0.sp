* jacana-wake wake at the shortest count: the whole circuit with its sequencer, CNT = 0

.include $ROOT/bench/wake_circuit.spice

* Sequencer with CNT = 0, so the clamp is held for the sequencer's floor
xseq clk rst_n en 0 0 0 0 bias_en clamp ready vdd 0 jw_seq_ngspice

.control
set num_threads=1

* The settled stretch is the last 200 ns. The gain still creeps up by about 0.01 dB per 100 ns
* after 1 us, so 1.1 us reads it within 0.04 dB of a 1.3 us run; a 40 ps cap gave the same
* figures as 20 ps.
tran 10p 1.1u 0 40p
wrdata wake.txt v(out) v(in) v(en) v(ready)

* Record this run's wall and CPU time
shell python3 $ROOT/scripts/bench_times.py mark
.endc

.end
