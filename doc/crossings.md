# Crossings of the corners

The five signed-off corners put process, supply, temperature and the passives at their matched
extremes. The crossings below mix them the other way, as the specification's ranges allow. Each
block's shortest bench was run once at every crossing, with jw_core extracted from its layout and
the other leaves as schematics: the amplifier's ac and noise benches, the bias's startup bench,
power-down's supply bench and the wake bench at the shortest count (CNT = 0, so the clamp is held
for the sequencer's floor of 7 cycles). The runs are outside CI.

You can repeat them with `make crossings`, which runs `signoff sim crossings/crossings.toml BENCH
--samples 0` for each bench and leaves its log in build/crossings/. The figures below come from that
command on commit 501b2fd. The ac bench prints the DC levels too.

| crossing | process | supply | temperature | res and cap |
|---|---|---|---|---|
| ss_cold_rlow | ss | 1.71 V | -40 C | low |
| ss_hot_rlow | ss | 1.71 V | 85 C | low |
| ff_hot_lowv | ff | 1.71 V | 85 C | low |
| tt_hot_lowv | tt | 1.71 V | 85 C | low |
| ff_cold_rhigh | ff | 1.89 V | -40 C | high |

The kit moves res and cap together, so the tt crossing with resistors low has its capacitors low as
well.

## Current-reuse core

The current-reuse core was run at every crossing on the ac, noise, supply and startup benches, with
jw_core extracted from its layout and the other leaves as schematics (`signoff sim
crossings/crossings.toml BENCH --samples 0` on commit 69f4324). The wake bench was not run at the
crossings on this core; the last wake runs there are those of the core before current reuse, below.

| crossing | NF worst (dB) | gain min (dB) | S11 max (dB) | M1 fall (dB) | M2 fall (dB) | active (mW) | sleep (uA) | Iref after the ramp (uA) | start-up leg (uA) |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_rlow | 3.21 | 18.11 | -10.86 | 19.10 | 2.43 | 12.79 | 0.0003 | 32.9 | 0.23 |
| ss_hot_rlow | 4.06 | 17.70 | -10.79 | 18.00 | 2.53 | 19.73 | 0.047 | 52.5 | 0.23 |
| ff_hot_lowv | 3.92 | 17.04 | -8.54 | 19.70 | 3.16 | 20.34 | 2.80 | 52.3 | 0.29 |
| tt_hot_lowv | 3.94 | 17.53 | -9.94 | 18.73 | 2.73 | 20.01 | 0.40 | 52.7 | 0.26 |
| ff_cold_rhigh | 2.78 | 18.63 | -9.71 | 14.85 | 2.30 | 13.08 | 0.0023 | 27.8 | 0.44 |

Every row of the specification that these benches carry holds at every crossing. The clamp speed-up
switches carry at most 0.10 uA with the amplifier on (ff_hot_lowv).

DC levels of the core's inner nodes and new lines (V):

| crossing | P | X | Q | Y | GQ | VBP | OUTI | G7 | VBC |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_rlow | 1.203 | 0.271 | 0.841 | 1.410 | 0.525 | 0.207 | 0.527 | 0.253 | 1.217 |
| ss_hot_rlow | 0.953 | 0.420 | 0.828 | 1.268 | 0.667 | 0.147 | 0.383 | 0.315 | 1.425 |
| ff_hot_lowv | 0.897 | 0.419 | 0.787 | 1.187 | 0.823 | 0.203 | 0.360 | 0.379 | 1.371 |
| tt_hot_lowv | 0.932 | 0.428 | 0.806 | 1.225 | 0.738 | 0.167 | 0.372 | 0.349 | 1.402 |
| ff_cold_rhigh | 1.161 | 0.330 | 0.788 | 1.496 | 0.844 | 0.459 | 0.513 | 0.512 | 1.180 |

QG sits at Q's level. G7 is lowest at ss_cold_rlow (0.25 V), 0.05 V higher than on the core before
current reuse, so the servo's mirror output keeps its margin there. S11 is closest to its limit at
ff_hot_lowv, 0.54 dB inside -8 dB. Y, MQ's drain, is lowest at ff_hot_lowv (1.19 V), where MQ has
0.52 V of VSD at 1.71 V. The sleep current is highest at ff_hot_lowv (2.8 uA), the off leakage of MQ and MQC,
and the active power at the crossings stays between 12.8 and 20.3 mW, under the 26.3 to 27.4 mW of
ff_hot at 1.89 V.

## Core before current reuse

### Amplifier

| crossing | NF worst (dB) | at (MHz) | gain min (dB) | S11 max (dB) | M1 fall (dB) | M2 fall (dB) |
|---|---|---|---|---|---|---|
| ss_cold_rlow | 3.11 | 100 | 18.53 | -10.98 | 17.73 | 2.89 |
| ss_hot_rlow | 4.01 | 1000 | 17.91 | -10.78 | 17.44 | 3.04 |
| ff_hot_lowv | 3.80 | 100 | 17.51 | -8.49 | 18.08 | 3.68 |
| tt_hot_lowv | 3.85 | 1000 | 17.85 | -9.91 | 17.75 | 3.25 |
| ff_cold_rhigh | 2.57 | 1000 | 19.78 | -9.69 | 16.23 | 2.66 |

Every row of the specification holds at every crossing. The smallest margin is S11 at ff_hot_lowv,
0.49 dB inside -8 dB, close to the fast hot corner at 1.89 V.

### Headroom

DC levels of the core's inner nodes (V):

| crossing | P | X | Q | OUTI | G7 | VBC |
|---|---|---|---|---|---|---|
| ss_cold_rlow | 1.203 | 0.258 | 0.853 | 0.545 | 0.202 | 1.217 |
| ss_hot_rlow | 0.953 | 0.407 | 0.841 | 0.413 | 0.260 | 1.425 |
| ff_hot_lowv | 0.897 | 0.402 | 0.805 | 0.388 | 0.308 | 1.371 |
| tt_hot_lowv | 0.932 | 0.413 | 0.822 | 0.401 | 0.283 | 1.402 |
| ff_cold_rhigh | 1.161 | 0.313 | 0.806 | 0.528 | 0.442 | 1.180 |

P is lowest hot with resistors low at 1.71 V (0.90 V at ff), where RD1's drop is largest; M1 keeps
its VDS of 0.9 V there. X stays between 0.26 and 0.41 V, so the cascode keeps at least 0.40 V of VDS.
G7 is lowest at ss_cold_rlow (0.20 V), where the servo's mirror output still sits about 0.1 V above
its VDSsat.

### Bias, power-down and wake

| crossing | Iref after the ramp (uA) | Iref after enable (uA) | start-up leg (uA) | sleep (uA) | active (mW) | wake, CNT 0 (ns) | READY margin (ns) | tone gain (dB) |
|---|---|---|---|---|---|---|---|---|
| ss_cold_rlow | 32.9 | 32.9 | 0.23 | 0.0003 | 16.0 | 283.4 | 0 | 20.38 |
| ss_hot_rlow | 52.5 | 52.5 | 0.23 | 0.0043 | 24.3 | 283.4 | 0 | 19.78 |
| ff_hot_lowv | 52.3 | 52.3 | 0.29 | 0.12 | 26.1 | 283.4 | 0 | 18.91 |
| tt_hot_lowv | 52.7 | 52.7 | 0.26 | 0.021 | 25.3 | 283.4 | 0 | 19.49 |
| ff_cold_rhigh | 27.8 | 27.8 | 0.44 | 0.0005 | 17.9 | 283.4 | 0 | 21.70 |

The clamp speed-up switches carry at most 0.09 uA with the amplifier on (ff_hot_lowv).
The bias starts on the ramp and on enable at every crossing, and its start-up leg stays under 1 uA.
Sleep current is far under 5 uA. The specification states active power at the typical corner only,
so the 24 to 26 mW drawn hot with resistors low is no row, but it is what a system sees there: the
constant-gm loop raises Iref to about 52 uA when R_B is 15 % low. The tone is within 1 dB of its
final gain when READY rises at every crossing.
