# Bench run lengths

The sign-off runs every bench at five corners, and its planted faults run their rows again, so the
length of each transient sets the time of the whole run. Each deck below was cut to what its figure
needs, and the figure was read before and after the cut at tt and at the corner where the row is
worst. The runs were `signoff sim signoff/jacana_wake.toml BENCH --corner tt,CORNER` on this
project's 8-core machine, with the decks of commit 0c5ef33 (before) and f9aad6f (after), many runs
side by side.

| bench | cut | figure | corner | before | after | difference | allowed |
|---|---|---|---|---|---|---|---|
| compression | -12 dBm dropped; -40, -34 and -30 dBm read after 130 ns instead of 380 ns; step cap 40 ps instead of 20 ps | input P1dB (dBm) | tt | -22.440 | -22.464 | 0.024 | 0.2 |
| | | | ss_cold | -25.414 | -25.456 | 0.042 | 0.2 |
| twotone | none (a 20 ps step was tried and dropped, below) | IIP3 (dBm) | | | | | |
| wake | stop 1.1 us instead of 1.3 us; step cap 40 ps instead of 20 ps | wake time (ns) | tt | 377.13 | 377.14 | 0.01 | 1 |
| | | gain after wake (dB) | tt | 20.260 | 20.226 | 0.034 | 0.05 |
| | | | ff_hot | 18.963 | 18.951 | 0.012 | 0.05 |
| wake_cnt0 | as wake | wake time (ns) | tt | 283.38 | 283.39 | 0.01 | 1 |
| | | gain after wake (dB) | tt | 20.269 | 20.246 | 0.023 | 0.05 |
| | | | ss_cold | 19.947 | 19.914 | 0.033 | 0.05 |
| stab | step cap 200 ps instead of 50 ps | kick, peak-to-peak (mV) | tt | 0.47345 | 0.47306 | 0.0004 | 0.05 |
| | | | ss_hot | 0.51515 | 0.51478 | 0.0004 | 0.05 |
| | | mu, least | ff_hot | 1.0028 | sp analysis, not cut | | |

The wake gain is the one figure that a shorter run moves. After the clamp opens, the slow nodes pull
the gain down by about 0.1 dB and give it back over microseconds: at tt the tone's gain reads 20.16 dB
over 700 to 800 ns, 20.24 dB over 1.0 to 1.1 us and 20.27 dB over 1.2 to 1.3 us (the 1.3 us run of
0c5ef33, read in 100 ns windows). An 800 ns stop read 0.08 dB low, so the wake decks stop at 1.1 us.
A 40 ps cap gave the same wake figures as 20 ps within 0.001 dB and 0.01 ns.

The two-tone deck keeps its 10 ps step. A 20 ps step read IIP3 0.014 dB lower at tt and 0.022 dB lower
at ss_cold, but at ff_hot, where IM3 is -80 dBc at -50 dBm near a null of the cubic term, it moved
the slope of the lowest pair from 2.26 to 2.32 dB/dB, past the script's tolerance of 0.3, so IIP3 was
read from the next pair at -10.95 dBm against -10.40 dBm (CI run on f9aad6f).

## Model benches

The model bench that ran everything in one command is now two benches that run side by side, each
with its own transistor runs:

| bench | transistor runs at tt | rows |
|---|---|---|
| `model` | ac in both gain modes, the compression sweep and the two-tone run in each mode, and the gain_edge run, one ngspice run a level, four at a time | model_gain, model_iip3, model_p1db, the stretch iip3, model_gain_lo, model_iip3_lo |
| `model_wake` | ac, noise, supply, wake runs with the clamp held 1 and 2 cycles (floor-1 sequencer), at CNT 0 and at CNT 10 | model_settle, model_noise_reference, model_wake_timing, model_early |
| `seq` | ac, wake runs with the clamp held 2 cycles and at CNT 0 | seq_bench, seq_reset |

The locked rows model_gain and iip3 both read figures of a bench named `model`, so the gain row
sits with the linearity runs. Its transistor reference is the settled gain of the -40 dBm tone of
the compression sweep, where it had been the gain after a wake at CNT 15. The CNT 15 run is gone from
the wake runs: the CNT 10 run, at 1 us, gives the tone's final amplitude.

| figure (tt) | one bench, CI run on 69f4324 | two benches, CI run on cd59682 |
|---|---|---|
| model gain error (dB) | 0.1458 | 0.0212 |
| model IIP3 (dBm), stretch | -13.817 | -13.815 |
| model IIP3 error (dB) | 0.1164 | 0.1177 |
| model P1dB error (dB) | 0.2819 | 0.2802 |
| settle time (ns) | 218.75 | 218.75 |
| noise difference (dB) | 0.0011 | 0.0012 |
| wake at CNT 0, model against transistors (ns) | 0.435 | 0.445 |
| early-release misses | 0 | 0 |

The gain error fell because the reference changed: the model's a1 is the ac gain at 500 MHz, which the
settled -40 dBm tone matches within 0.01 dB, while a wake run's gain is still creeping up at 1 us.

The sequencer's two planted faults are caught by its own testbenches (`make seq-test`, the Verilator
bench and the Icarus reset test), which are the part of the seq bench that shows them, so no
transistor run is repeated for them. The circuit fault that moves the model's settle time reruns
`model_wake` alone.

### Low gain

The model's low-gain parameters are fitted as the high-gain ones are. a1_lo is the ac deck's
low-gain gain at 500 MHz, a3_lo comes from IM3 at the two lowest levels of `bench/twotone_lo.sp`
that rise 3:1, and v_lim_lo gives the transistors' settled low-gain P1dB. The model bench runs the
low-gain compression levels -30, -12, -9 and -6 dBm only. P1dB is read between the last level
within 1 dB and the first one past it, so the sweep's -18 and -3 dBm do not change the reading at tt
(-8.4689 dBm from the four levels and from the whole `compression_lo` bench alike). The switching
time t_switch_ns is the longer of the two settlings of the `gain_edge` bench. In `model_wake` and
`seq` the model takes a1_lo from their ac run and is linear in both modes, and its gain changes at
the GAIN_LO edge itself, since those benches check the wake and READY. The model's added noise is
the high-gain figure in both modes, so its low-gain output noise is below the transistors', whose
noise figure rises in low gain.

| figure (tt, schematic) | model | transistors | difference |
|---|---|---|---|
| low-gain gain at -30 dBm (dB) | 7.8903 | 7.8913 | 0.0010 |
| low-gain IIP3 at -20 dBm a tone (dBm) | 2.2513 | 2.0406 | 0.2108 |
| low-gain input P1dB (dBm) | -8.6317 | -8.4689 | 0.1628 |

The transistors settle within 1 dB from the first whole tone period after a GAIN_LO edge both ways,
so t_switch_ns reads 1.923 ns, the start of that period, a bound on the switching time at the
bench's resolution.

The low-gain runs raised the `model` bench from 119 s of wall time and 320 s of CPU time to 193 s
and 559 s, in two runs one after the other on the same load (schematic, tt, four runs at a time on
three cores, a free slot now taking the next run as soon as any run ends). Of the CPU time added,
the gain_edge run took 42 s, the three low-gain two-tone levels 109 s and the four low-gain
compression levels 86 s. Single runs at other loads read 150 s and 365 s before, and 221 to 271 s
and 561 to 662 s after.

## Recording the time

Each deck ends with `shell python3 $ROOT/scripts/bench_times.py mark`, which writes its ngspice
process's wall and CPU time to `run_time.txt` in the run folder. Command benches run through
`bench_times.py run`, which records the command's wall time and the CPU time of all its children.
`bench_times.py table` reads every run folder of a sign-off, fault reruns included, and fails on a
run with no record or a garbled one. A deck's post script is not timed.

## Pad bench

The pad bench (`bench/pad.sp`) puts the kit's analog pads between the port and IN. It runs one `sp`
sweep behind each pad, one for mu with both ports at 50 ohm, and one `.noise` behind each pad, and
takes about 4 s a corner; it is timed like every other deck.
It runs the same in low gain, then sweeps a capacitance at IN with no pad (its diodes shrunk to
nothing and its metal as the added capacitance) in 50 fF steps in each mode, and interpolates where
the worst S11 in the band crosses -8 dB. With that sweep it takes about 20 s a corner.

## Gain-step benches

Every deck takes the parameter `gain_lo` (0 unless a row sets it), which drives GAIN_LO. Rows that
need low gain on an existing bench set it with `at = {gain_lo = 1}` (stab, wake, the sleep current), so
signoff runs that bench a second time at each corner. The others are low-gain decks of their own or
run both modes in one deck:

| bench | what it runs | CPU a corner at tt, schematic |
|---|---|---|
| ac | both modes' operating points and bands; the step, the DC shift between the modes, S11 in low gain | 0.1 s more |
| noise_lo | the step at 500 MHz, then `.noise` in low gain; the post script takes the step off the worst noise figure | 5 s |
| compression_lo | the 500 MHz tone at -30 dBm (150 ns) and at -18 to -3 dBm (400 ns each) | 169 s, measured with one level more than the sweep now has |
| twotone_lo | -30, -25 and -20 dBm a tone, 20 ps steps, where IM3 is near -60 dBc | 94 s |
| gain_edge | a -30 dBm tone across GAIN_LO rising and a -40 dBm tone across GAIN_LO falling, each at 200 ns of a 400 ns run; the settling is read on whole periods against the mean of the last 40 ns, which must be flat to 0.2 dB | 45 s |
| supply | runs to 10 us, with GAIN_LO high from 9 us, and compares the last 0.5 us with the 0.5 us before | 1 s more |
| noise | under the 20 mismatch samples, the operating point in both modes | 1 s more |

The two-tone deck in low gain keeps to 20 ps steps: the 10 ps that the high-gain deck needs at ff_hot
is for IM3 near -80 dBc, 20 dB below where the low-gain levels read it. The figures come from
`signoff sim signoff/jacana_wake.toml BENCH --corner tt --schematic` on 29edfcb.

### Cuts for the gain-step benches

The first clean-clone run with the gain-step mode (c3e9baf) took 2035 s and 244 CPU minutes, against
30 minutes and 200 CPU minutes. The decks were cut as below, and the low-gain wake and kick rows were
given their worst corners (`signoff/jacana_wake.toml` gives the reasons). Figures are jw_core
extracted, before from that CI run and after from `signoff sim signoff/jacana_wake.toml BENCH` on the
commit after it, or from a copy of the CI run's deck where a corner is marked scratch.

| bench | cut | figure | corner | before | after |
|---|---|---|---|---|---|
| compression | -34 and -27 dBm dropped (P1dB lies between -24 and -18 dBm) | input P1dB (dBm) | tt | -20.003 | -20.003 |
| | | | ss_cold | -23.169 | -23.169 |
| compression_lo | -18 and -3 dBm dropped | low-gain P1dB (dBm) | tt | -8.348 | -8.348 |
| | | | ss_cold | -7.245 | -7.245 |
| twotone | 120 ns of settling instead of 200 ns | IIP3 (dBm) | tt (scratch) | -8.093 | -8.058 |
| | | | ss_hot (scratch) | -9.481 | -9.572 |
| | | | ff_hot (scratch) | -8.85 | -8.915 |
| twotone_lo | -20 dBm dropped; 120 ns of settling | low-gain IIP3 (dBm) | tt | 2.620 | 2.550 |
| | | | ss_cold | 1.070 | 1.422 |
| gain_edge | edge at 150 ns of a 300 ns run instead of 200 of 400 | settling (ns) | tt, ss_cold | 1.92 | 1.92 |

A second clean-clone run after these cuts (c2fefa7) took 1849 s and 212 CPU minutes, so three more
cuts followed: the two-tone deck's -45 and -40 dBm levels take 20 ps steps (IIP3 -8.918 against
-8.915 dBm at ff_hot and -9.572 against -9.572 at ss_hot, scratch copies of that run's decks), the
low-gain compression levels from -12 dBm are read after 280 ns instead of 380 ns, and the pad bench's
capacitance sweep takes 100 fF steps. The low-gain wake rows moved from the wake bench (CNT = 10) to
wake_cnt0 (CNT = 0), whose runs are shorter and whose hold is the one the step's RC nodes find
hardest.

At ss_hot the CI run gave no IIP3, because a3 changes sign between -50 and -45 dBm there and no pair
rose 2 dB per dB; the script now takes the lowest of the levels' intercepts in that case and says so
(`a3_null = 1`), and the before figure is that reading of the CI run's files. With the larger
reference pair of 711c6c8, Iref at ff_hot fell from 62.3 to 58.4 uA and a3 there became small
against the higher orders without changing sign: IM3 rose 2.48 and 2.36 dB per dB between the three
levels, compressive at each (CI run on 711c6c8, which therefore gave no IIP3 at ff_hot). The script
takes the lowest intercept in that case too, when every pair rises faster than 3:1. Where any pair
rises more slowly the run still fails, because a shallow rise points to a numerical floor rather
than to higher orders. The low-gain two-tone
reading at ss_cold moved by 0.35 dB; it is a printed stretch row. The CPU
time a run takes depends on how many run beside it: with eight runs at once, the cut compression deck
took as long per corner as the uncut one had in CI, so the table of times in the README comes from
the CI run alone.
