# jw_seq: wake sequencer

jw_seq (`rtl/jw_seq.sv`) is eight flops. EN low or RST_N low clears it to Off (BIAS_EN 0, CLAMP 1,
READY 0) asynchronously. The release is synchronised by two flops, the second of which is BIAS_EN
itself, so BIAS_EN rises on the second CLK edge after EN. CNT is loaded while BIAS_EN is low, and so is
sampled once, at the edge where BIAS_EN rises. CLAMP then holds for max(CNT, 1) cycles and falls in
the same cycle as READY rises.

| CNT | CLAMP after BIAS_EN | EN to READY at 32 MHz, worst synchroniser phase |
|---|---|---|
| 0, 1 | 1 cycle | about 94 ns |
| 10 | 10 cycles | about 375 ns |
| 14, 15 | 14, 15 cycles | more than 500 ns |

The CNT = 10 figure is the wake bench's (375.1 ns at every corner, sign-off run on e0dc709); the
others are counted from the cycles (two synchroniser edges, up to 62.5 ns, then the count).

## Choosing CNT

The clamp must not open before the bias lines have settled, because the filter bypass opens with it
and whatever error is left then decays through the 107 kohm filters, over microseconds. The wake
bench was run for short counts with `make wake-sweep` (outside CI; wake bench with CNT varied, on
commit e0dc709's circuit):

| corner | CNT | READY after EN | tone at OUT within 1 dB after EN | margin |
|---|---|---|---|---|
| ss_cold | 2 | 125 ns | 331 ns | -204 ns |
| ss_cold | 3 | 156 ns | 334 ns | -176 ns |
| ss_cold | 5 | 219 ns | 335 ns | -114 ns |
| ss_cold | 10 | 375 ns | 377 ns | 0 (sign-off run) |
| ss_hot | 1 | 94 ns | 654 ns | -558 ns |
| ss_hot | 2, 3, 5 | | still drifting at 1.3 us | |
| ss_hot | 10 | 375 ns | 377 ns | 0 (sign-off run) |

The gain settles about 335 ns after EN at ss_cold when the clamp is held long enough, so CNT must be
9 or more at 32 MHz; CNT 10 is the value the wake rows are signed off at. CNT 1 at ss_cold gave no
figure (the tone was still drifting at the end of the run).

Only en_meta can go metastable on the release; every other flop holds its clear value until BIAS_EN
rises, or is reloaded before use. EN and RST_N must be declared asynchronous in the flow.

## Verification

`make seq-bench` runs the Verilator testbench (`tb/seq/jw_seq_tb.sv`: every state with EN toggled in
each, CNT 0, 1, 10 and 15, EN falling with CLK stopped, reset with no clock edge) and the Icarus reset
test (`tb/seq/jw_seq_reset_tb.sv`, which counts any output that is unknown or not at its Off value).
Both report 0 on this design. The planted fault `tests/faults/seq_ready_early.patch` raises READY one
cycle before CLAMP falls; the testbench reports 9 failures with it.

In ngspice the sequencer runs through d_cosim (`spice/jw_seq_cosim.inc`, library built by `make
seq-cosim`), with 150 ps output edges and 1 kohm series resistance, as a standard cell drives.
Verilator needs `--x-initial-edge`, or CLAMP reads 0 in Off when EN and RST_N start low.
