# jw_seq: wake sequencer

jw_seq (`rtl/jw_seq.sv`) is eight flops. EN low or RST_N low clears it to Off (BIAS_EN 0, CLAMP 1,
READY 0) asynchronously. The release is synchronised by two flops, the second of which is BIAS_EN
itself, so BIAS_EN rises on the second CLK edge after EN. CNT is loaded while BIAS_EN is low, and so is
sampled once, at the edge where BIAS_EN rises. A count below the floor (the localparam CLAMP_FLOOR,
7 cycles) is raised to the floor as it is loaded. CLAMP then holds for max(CNT, 7) cycles and falls
in the same cycle as READY rises.

| CNT | CLAMP after BIAS_EN | EN to READY, worst synchroniser phase | wake, tone within 1 dB |
|---|---|---|---|
| 0 to 7 | 7 cycles | 281.4 ns | 283.4 ns |
| 10 | 10 cycles | 375.1 ns | 375.1 to 377.1 ns |
| 13 | 13 cycles | 468.9 ns | about 471 ns |
| 14, 15 | 14, 15 cycles | 500.1, 531.4 ns | over 500 ns |

The CNT = 0 and CNT = 10 figures come from the wake benches (`signoff sim signoff/jacana_wake.toml
wake_cnt0` and `wake`, at all five corners on commit 1036598, jw_core extracted); the others are
counted from the cycles (two synchroniser edges, up to 62.5 ns, then the count, with the tone within
1 dB 2 ns after READY as at every count swept). CNT 14 and 15 exceed the specification's 500 ns.

## Choosing the floor

The clamp must not open before the amplifier's operating point has settled: the bias-line filters
and the bypass gates across RF, R_T and R5 open with it, and whatever error is left then decays
through those resistors. The floor must lie above the shortest clamp hold for which the ready margin
is 0 or more at ss_cold and at ss_hot. A margin of 0 means the 500 MHz tone at OUT is within 1 dB of
its final amplitude from the second tone period after READY; it is read on whole tone periods
(2 ns).

The holds were swept with `make wake-sweep CORNER=ss_cold COUNTS="4 5 6 7"` and the same at ss_hot,
outside CI, with the -40 dBm tone, on 513ae9e with jw_core extracted and the other leaves as
schematics. The sweep builds the sequencer with its floor at one cycle, so that each CNT is the
clamp hold.

| clamp hold | READY after EN | ss_cold: tone within 1 dB after EN | ss_cold margin | ss_hot: tone within 1 dB after EN | ss_hot margin |
|---|---|---|---|---|---|
| 4 | 187.6 ns | 385.6 ns | -196 ns | 189.6 ns | 0 |
| 5 | 218.9 ns | 262.9 ns | -42 ns | 220.9 ns | 0 |
| 6 | 250.1 ns | 252.1 ns | 0 | 252.1 ns | 0 |
| 7 | 281.4 ns | 283.4 ns | 0 | 283.4 ns | 0 |

At ss_cold a hold of 6 cycles is the shortest that meets the margin, so the floor of 7 leaves one
cycle there; a hold of 5 cycles settles 44 ns after READY. At ss_hot every hold from 4 cycles meets
it, and shorter holds were not run. With jw_core extracted, the CNT = 0 bench gives a margin of 0 at
all five corners (CI run on 513ae9e). The five crossings of the corners gave the same at CNT = 0 on
an earlier circuit (`doc/crossings.md`) and were not run again.

Before the gates across RF and R_T were added, the same sweep on the first cut needed a hold of 14
cycles at ss_cold (13 left the tone 1.06 dB low in the second period after READY), which put the
wake just over 500 ns. The earlier rule of CNT 9 or more came from runs with a tone of -20 dBm
(63.25 mV peak open circuit), whose compression hid that settling tail.

Only en_meta can go metastable on the release; every other flop holds its clear value until BIAS_EN
rises, or is reloaded before use. EN and RST_N must be declared asynchronous in the flow.

## Verification

`make seq-bench` runs the Verilator testbench (`tb/seq/jw_seq_tb.sv`) and the Icarus reset test
(`tb/seq/jw_seq_reset_tb.sv`, which counts any output that is unknown or not at its Off value). The
testbench holds its own copy of the floor and checks the following:

- every CNT from 0 to 15 gives a clamp hold of max(CNT, 7) cycles, with EN then dropped in Ready and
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
| `tests/faults/seq_floor_off_by_one.patch` | CNT is compared with CLAMP_FLOOR - 1, so CNT 6 holds the clamp 6 cycles | 5 |

In ngspice the sequencer runs through d_cosim (`spice/jw_seq_cosim.inc`, library built by `make
seq-cosim`), with 150 ps output edges and 1 kohm series resistance, as a standard cell drives.
Verilator needs `--x-initial-edge`, or CLAMP reads 0 in Off when EN and RST_N start low.
