# jw_seq: wake sequencer

jw_seq (`rtl/jw_seq.sv`) is eight flops. EN low or RST_N low clears it to Off (BIAS_EN 0, CLAMP 1,
READY 0) asynchronously. The release is synchronised by two flops, the second of which is BIAS_EN
itself, so BIAS_EN rises on the second CLK edge after EN. CNT is loaded while BIAS_EN is low, and so is
sampled once, at the edge where BIAS_EN rises. A count below the floor (the localparam CLAMP_FLOOR,
14 cycles) is raised to the floor as it is loaded. CLAMP then holds for max(CNT, 14) cycles and falls
in the same cycle as READY rises.

| CNT | CLAMP after BIAS_EN | EN to READY, worst synchroniser phase | EN to READY with the tone within 1 dB, ss_cold and ss_hot |
|---|---|---|---|
| 0 to 14 | 14 cycles | 500.1 ns | 502.1 ns |
| 15 | 15 cycles | 531.4 ns | 533.4 ns |

The figures come from the wake runs in the table below (32 MHz CLK, EN 0.3 ns after a CLK edge). At
tt the CNT = 0 and CNT = 10 benches read 502.1 ns as well. Note that with this floor no count meets the
specification's 500 ns wake limit on the current circuit: the floor that the bias lines need at
ss_cold is 14 cycles, and READY then comes 0.1 ns after the limit. The wake row can only be met again
once the bias lines settle within 13 cycles or fewer at ss_cold and ss_hot, and the floor is then
lowered to that count.

## Choosing the floor

The clamp must not open before the bias lines have settled, because the filter bypass opens with it
and whatever error is left on a line then decays through its 107 kohm filter. The floor
is the shortest clamp hold for which the ready margin is 0 or more at ss_cold and at ss_hot, which
means the 500 MHz tone at OUT is within 1 dB of its final amplitude from the second tone period after
READY. The margin is read on whole tone periods (2 ns).

The holds were swept with `make wake-sweep CORNER=ss_cold COUNTS="6 7 8 9"`, `COUNTS="12 13 14 15"`
and the same at ss_hot, outside CI, with the -40 dBm tone, on the circuit of commit bb444a6 (the leaf
cells and the macro are the same up to ef385d6). The sweep builds
the sequencer with its floor at one cycle, so that each CNT is the clamp hold. The CNT = 10 rows come
from the sweep's own `signoff sim` run of the wake bench.

| clamp hold | READY after EN | ss_cold: tone within 1 dB after EN | ss_cold margin | ss_hot: tone within 1 dB after EN | ss_hot margin |
|---|---|---|---|---|---|
| 6 | 250.1 ns | 510.1 ns | -258 ns | not run | |
| 7 | 281.4 ns | 505.4 ns | -222 ns | not run | |
| 8 | 312.6 ns | 494.6 ns | -180 ns | not run | |
| 9 | 343.9 ns | 483.9 ns | -138 ns | not run | |
| 10 | 375.1 ns | 473.1 ns | -96 ns | 485.1 ns | -108 ns |
| 12 | 437.6 ns | 457.6 ns | -18 ns | 461.6 ns | -22 ns |
| 13 | 468.9 ns | 472.9 ns | -2 ns | 468.9 ns | 2 ns |
| 14 | 500.1 ns | 502.1 ns | 0 | 502.1 ns | 0 |
| 15 | 531.4 ns | 533.4 ns | 0 | 533.4 ns | 0 |

At ss_cold a hold of 13 cycles leaves the tone 1.06 dB low in the second period after READY and within
1 dB from the third, so 14 is the shortest hold that meets the margin at both corners. The CNT = 0
bench at ss_cold with the floor in place gave a margin of 0 and 502.1 ns, as the sweep did for 14.

The earlier rule of CNT 9 or more came from runs with a tone of -20 dBm (63.25 mV peak open circuit),
whose compression hid the settling tail. The same circuit at -20 dBm, CNT = 10 and ss_cold gives a
margin of 0 and a tone gain of 14.1 dB, against -96 ns and 20.6 dB at -40 dBm.

Only en_meta can go metastable on the release; every other flop holds its clear value until BIAS_EN
rises, or is reloaded before use. EN and RST_N must be declared asynchronous in the flow.

## Verification

`make seq-bench` runs the Verilator testbench (`tb/seq/jw_seq_tb.sv`) and the Icarus reset test
(`tb/seq/jw_seq_reset_tb.sv`, which counts any output that is unknown or not at its Off value). The
testbench holds its own copy of the floor and checks the following:

- every CNT from 0 to 15 gives a clamp hold of max(CNT, 14) cycles, with EN then dropped in Ready and
  CLK stopped low
- at every CNT, EN dropped in the synchroniser, in the first and in the last clamped cycle and in the
  first Ready cycle returns the outputs to Off with no clock edge, and the next wake is whole
- CNT changed before, after and while the sampling edge applies, between 15 and 0
- EN pulses in Off, EN dropped with CLK stopped high, and reset with no clock edge while clamped and
  in Ready

Both report 0 on this design. Two planted faults are listed for the testbench:

| patch | slip | failures reported |
|---|---|---|
| `tests/faults/seq_ready_early.patch` | READY rises one cycle before CLAMP falls | 71 |
| `tests/faults/seq_floor_off_by_one.patch` | CNT is compared with CLAMP_FLOOR - 1, so CNT 13 holds the clamp 13 cycles | 4 |

In ngspice the sequencer runs through d_cosim (`spice/jw_seq_cosim.inc`, library built by `make
seq-cosim`), with 150 ps output edges and 1 kohm series resistance, as a standard cell drives.
Verilator needs `--x-initial-edge`, or CLAMP reads 0 in Off when EN and RST_N start low.
