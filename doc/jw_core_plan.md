# jw_core: plan of the current-reuse core

The next core keeps the two-fold noise cancellation of today's jw_core and changes three things. The
pMOS source MQ becomes a signal-carrying canceller, AC-coupled from S2 and cascoded by MQC. The
diode at Q (MQD), which sets the third-order intermodulation of today's core, takes its gate from a
capacitive tap of Q, so that it sees a third of Q's swing. M2 and M4 lose fingers, which frees the
input capacitance that MQ's gate adds at S2. This page gives the analysis behind the change, the
budget, the sizes, the first cut's figures, the work that followed its design review (findings H1 to
H8) and the figures of the present state on branch core-plan. Every figure names
the run that made it. The figures on this page were taken on the schematic (`--schematic`), before
the core was redrawn; the README gives the extracted core's figures from the sign-off run.

## What sets IM3 on today's core

Two kinds of run located the device. In the first, one gate's swing was removed in a copy of the
two-tone deck of `signoff sim signoff/jacana_wake.toml twotone --corner tt` (jw_core extracted): the
gate-resistance estimate of that path was fed from the signal node through 1 Mohm with 1 nF to VSS at
the gate side, so the DC is unchanged and the device takes no signal. The second run replaced the
five diode fingers of MQD in the extracted netlist by their small-signal equivalent (166 ohm to a
0.748 V source), a what-if only.

| run (tt, jw_core extracted, -50 and -45 dBm a tone) | gain (dB) | IM3 at -45 dBm (dBc) | IIP3 (dBm) |
|---|---|---|---|
| whole core | 20.63 | -46.34 | -21.83 |
| M3's gate held (no M3 signal) | 16.96 | -58.26 | -15.87 |
| M5's gate held (only the M4 path reaches OUTI) | 9.87 | -60.64 | -14.68 |
| M4's gate held | 18.07 | -42.40 | -23.80 |
| M2's gate held | 16.88 | -52.33 | -18.84 |
| MQD replaced by a linear 166 ohm (what-if) | 19.78 | -65.11 | -12.44 |

The review's figures are confirmed within 0.6 dB (S3 held -15.3 dBm at 17.0 dB, G5 held -13.8 dBm at
9.9 dB, whole core -21.8 dBm). Linearising MQD alone gains 9.4 dB of IIP3, more than removing any one
signal path.

Each device's third-order coefficient was taken from a DC sweep of its own gate drive, ±60 mV around
its tt operating point with VDS and VBS held, fitted by a fifth-order polynomial over ±40 mV (drain
sweeps likewise for the VDS terms). The gate and drain swings per volt at IN and each device's
transimpedance to OUT came from `.ac` at 500 MHz with a current injected across each device in turn.
The table gives each device's IM3 at OUT relative to the fundamental, per volt squared at IN. A
positive real part means gain expansion.

| device | g3 / gm (1/V2) | gate swing / vIN | IM3 / fundamental (1/V2) | at OUT |
|---|---|---|---|---|
| MQD (diode at Q) | -22.3 (compressive current) | 16.4 | +419 -115j | expansive |
| M3 | -24.8 | 5.8 | -41 +10j | compressive |
| M5 | -13.3 | 4.8 (VGS) | -10 -3j | compressive |
| M4, drain (OUTI swing 11.7) | | | -17 +5j | compressive |
| MQ, drain (Q swing 16.4) | | | -8 +2j | compressive |
| MC | -19.3 | 2.8 | -2 -1j | compressive |
| M2, M4 gates | -24.8, -22.3 | 0.92 | about -1 each | compressive |

Every device's own current is compressive at its operating point (M2 and M3 run at gm/ID 12, past
the zero of g3). The expansion comes from MQD: it is a load, and a load whose current compresses
raises the gain. Its gate is Q, which swings 16 times IN. The sum of the terms predicts an IIP3 of
62 mV peak at IN, against about 30 mV measured. The rest comes from second-order products mixing at
Q, X and OUTI. So MQD is the device to fix, and M3 is next.

The decks are in `build/scratch/` of the branch's worktree (`hold_g2` to `hold_g5`, `lin_qd`, `a3`,
`im3map`) and are not kept.

## The fix: a tapped diode

MQD keeps its place and its DC as a diode, but its gate QG takes a third of Q's swing through a
capacitive divider (C_Q1 from Q, C_Q2 and MQD's own gate to VSS) and its DC from Q through R_QG.
For the same load conductance MQD needs three times the gm, so its cubic current falls by a factor of
about 9 (19 dB) and its current rises from 0.41 to 1.4 mA. Degeneration was tried first and does not
work here: at VGS = VQ a degenerated diode runs nearer weak inversion, and with 0.85 mA its g3/G fell
only from -21 to -14 /V2 (scratch sweep of 5/0.2 fingers with 50 to 90 ohm in the source). Its noise
current grows with gm while its conductance is a third of gm, so MQD's share of the device noise
rises to 11 to 12 % (tt).

## Branch budget

Operating point of the present schematic at tt (`signoff sim signoff/jacana_wake.toml ac --schematic
--corner tt`, deck rerun with `op` and `show` under the same `.spiceinit` as signoff, which sets
`ngbehavior=hsa`). Shares are of the output noise of the devices at 1 GHz (source excluded) from
the noise bench at tt. Power is the supply bench's.

| branch | current (mA) | gm (mS) | gm/ID | noise share, 1 GHz |
|---|---|---|---|---|
| M1 and RD1 | 1.14 | 12.7 | 11.1 | M1 5.1 %, RD1 8.3 % |
| MQ and MQC (pMOS canceller, cascoded) | 4.31 | 27.6 (MQ) | 6.4 | 7.8 % |
| M2, 43 fingers | 2.40 | 31.8 | 13.2 | 16.3 % |
| M3, 12 fingers | 0.67 | 8.9 | 13.2 | 4.6 % |
| MQD, 18 fingers (tapped diode) | 1.23 | 15.6 (5 effective) | 12.6 | 9.7 % |
| M4, 50 fingers | 2.90 | 38.1 | 13.2 | 34.3 % |
| M5 (follower, from M4's branch) | 0.84 | 6.6 | 7.8 | 5.6 % |
| M7 (servo source, M4 less M5) | 2.05 | 8.5 | 4.1 | 3.8 % |
| bias, servo, VBP line, speed-up legs | about 0.5 | | | under 3 % |
| total, supply bench | 8.91 (16.04 mW) | | | |

MQ, M2, M3 and MQD form one stack, and M4 runs at M2's VGS, so every core current except M1's and
M5's follows MQ's, which follows its replica (below). Power therefore follows Iref, which the
constant-gm loop moves from 23.9 uA (ss_cold) to 62.3 uA (ff_hot): 9.42 mW to 26.33 mW.

The margins work (RF at 2.1 kohm, C_S at 28.8 pF, M7 driven from S2, MQ off by its gate in
power-down; `jw_core.md`) moved no branch current. The branch currents at tt and ff_hot are the
same before and after it, from operating points of the schematic (`signoff sim
signoff/jacana_wake.toml ac --schematic`, deck rerun with `op`, scratch):

| branch | tt (mA) | ff_hot (mA) |
|---|---|---|
| M1 and RD1 | 1.14 | 1.70 |
| MQ and MQC | 4.31 | 7.02 |
| M2 | 2.40 | 4.03 |
| M3 | 0.67 | 1.12 |
| MQD | 1.23 | 1.87 |
| M4 | 2.90 | 4.31 |
| M5 | 0.84 | 1.25 |
| M7 | 2.05 | 3.06 |
| bias, servo, VBP line, speed-up legs | 0.57 | 0.90 |
| supply, total | 8.91 | 13.93 |

M2, M3 and MQD carry MQ's current, and M5 and M7 carry M4's, so the rows do not add up to the total.

The noise shares at 1 GHz at ss_hot, before and after, are read on the schematic, where the devices
keep their names (in the extracted core only M1 and M2 are found, by their connections). They are each
device's share of the output noise of all devices, the source excluded, from `signoff sim
signoff/jacana_wake.toml noise --corner ss_hot --schematic` on 0c5ef33 (the circuit of cd59682) and
on 39c3211 (the circuit of 826cb49), summed by device from the noise raw file by a scratch script.
The worst NF on the schematic at ss_hot went from 4.21 to 3.94 dB.

| device | before (%) | after (%) |
|---|---|---|
| M4 | 34.4 | 38.6 |
| M2 | 15.6 | 13.9 |
| MQD | 9.1 | 8.1 |
| M1 | 8.8 | 5.8 |
| MQ | 7.4 | 6.6 |
| RD1 | 6.9 | 6.4 |
| M5 | 5.6 | 6.3 |
| M3 | 4.4 | 3.9 |
| M7 | 4.1 | 4.7 |
| RF | 0.8 | 2.7 |
| gate resistance estimates (rg1, rg4) | 1.4 | 1.3 |

## Topology and sizes

jw_core's ports and device names are those of e633175: VDD, VSS, IN, P, G1, G2, G3, G4, S2, Q, G5,
OUTI, GQ, QG, VBP, VBC, G7. Finger counts and W changed on MQ, MQC, MQD and M4.

| device | size | reason |
|---|---|---|
| M1 | 10 x 5/0.15 (W 50, nf 10) | unchanged: 1.14 mA from the VB1 replica, the match with RF's Miller part |
| RD1 | res_high_po 5.73 x 9.84 um, 630 ohm | unchanged: P near 1.0 V |
| M2 | 43 instances of 5/0.2 | the S2 side of the M1 null with MQ; unit fingers matched to M3 |
| M3 | 12 instances of 5/0.2 | (gm2 + gmQ)/gm3 near 6.7 for the null at OUT |
| MC | 20 x 5/0.15 (W 100) | cascode at M2's current; keeps Q's swing off S2 |
| MQ | 62 x 5/0.15 pfet (W 310) | 4.3 mA at 7 Iref/4 a finger, the replica's density; 62 rather than 66 fingers holds tt under 16.5 mW and ff_hot under 27 mW |
| MQC | 62 x 5/0.15 pfet (W 310), gate VBP | cascode at MQ's density, so the replica's MRQC copies Y |
| MQD | 18 x 5/0.2 (W 90), gate QG | two fewer fingers than the first cut raise A' and the gain; at 16 M2's fall dropped to 1.79 dB at ss_hot |
| RF | res_high_po 1.41 x 27.9 um, 7.2 kohm | unchanged: Q DC = VGS2 |
| M4 | 50 x 5/0.2 (W 250) | gm4 keeps M2's fall above 2 dB at ss_hot against the larger A' |
| M5 | 9 x 5.5/0.45 (W 49.5) | unchanged: follower at 9 Iref/4 a finger |
| M7 | 18 x 5/0.3 pfet (W 90) | unchanged: servo source, M4 less M5 |
| MRQ, MRQC (jw_bias) | 5/0.15 pfet each, MRQC's gate on VBP | the VBQ replica: one MQ finger over one MQC finger at 7 VQN units, so MRQ sees MQ's VSD |
| MRQX, MRQCX, MSQX, MSQS (jw_bias) | the same pair with 7 more units, switched in while CLAMP is high by 10/0.15 switches | VBQ slews twice as fast; the cascode keeps MRQX's VSD off the switch drop |
| MDQ (jw_bias) | 1/0.15 nfet on ENB | VBQ, and through the R_Q bypass GQ, at VSS in power-down |
| R_P (jw_bias) | res_high_po 0.35 x 4.9 um, about 5.4 kohm | MQ's VSD 0.45 V at tt and 0.107 V over its VDSsat at ss_cold |
| METX1 to METX16, MSET (jw_bias) | 16 mirror units, switch 10/0.15 | servo tail of 18 units while CLAMP is high, so G7 slews 1.3 V within the clamp at ss_cold |
| C_Q, R_Q, C_Q1, C_Q2, R_QG (jw_couple) | unchanged | GQ takes VBQ through R_Q (20 kohm into 5.4 pF, 108 ns), bypassed while CLAMP is high |

The gate-resistance estimates in `spice/jacana_wake.spice` follow the finger counts: rg2 2.33 ohm,
rg4 2.00 ohm, rgq 2.15 ohm. M7 still carries no signal (see "Not done").

## New DC lines and the clamp

| line | made by | tt | ss_cold | filter | while CLAMP is high | power-down |
|---|---|---|---|---|---|---|
| GQ (MQ's gate) | cascoded replica at 7 Iref/4 | 0.776 V | 0.563 V | R_Q into C_Q (108 ns) | MTQN/MTQP short R_Q; twin replica on | VSS (MDQ) |
| VBP (MQC's gate) | MPD and R_P at 10 Iref/4 | 0.250 V | 0.252 V | 107 kohm into 1.6 pF to VDD | MTPN/MTPP short the filter | VDD (MUP) |
| QG (MQD's gate) | Q through R_QG | 0.801 V | 0.821 V | R_QG into 0.4 pF (80 ns) | MTGN/MTGP short R_QG | follows Q |
| G7 (M7's gate) | servo | 0.425 V | 0.304 V | CC 6.5 pF | 18 tail units instead of 2 | VDD (MUG7) |

The VBQ line has lost its own filter (RQF into CQF with its bypass). GQ's DC path was RQF in series
with R_Q into CQF plus C_Q, 0.9 to 1.6 us (H1), and the replica's noise at GQ is already 36 dB down at
100 MHz through R_Q and C_Q. MQ is held off in power-down by MQC (VBP at VDD) instead of by its gate,
so that at wake the replica drives VBQ up from VSS with its full VSG as soon as VBP falls, where the
first cut's sinks had to pull GQ and C_Q down from VDD. The clamped and unclamped levels of VBQ are
equal, because the twin replica sees the same VSD through its own cascode and its switches are
10 um wide (H2): 1.5 mV apart at ff_hot, under 0.1 mV at tt and ss_cold (operating points of the ac
deck with CLAMP high and low). At 2 um the switch drop took MRQCX out of saturation at ff_hot and
VBQ sat 54 mV low while clamped. In the wake_cnt0 deck at ss_cold, rerun with the nodes written
out, GQ is 2 mV and G7 7 mV from their final values 4 ns before the release.

## DC levels and headroom

| node | tt | ss_cold | ff_hot |
|---|---|---|---|
| P | 1.083 | 1.200 | 0.943 |
| S2 = Q = QG | 0.801 | 0.821 | 0.804 |
| X | 0.382 | 0.263 | 0.486 |
| Y | 1.334 | 1.416 | 1.250 |
| G5 | 1.388 | 1.482 | 1.323 |
| OUTI | 0.444 | 0.531 | 0.361 |
| G7 | 0.425 | 0.304 | 0.509 |

VDS over VDSsat at ss_cold (`ac --schematic --corner ss_cold`, deck rerun with `op` and `show`): MQ
0.107 V, M2 and M3 0.185 V, MQC 0.413 V, M4 0.449 V, MC 0.459 V, MQD 0.737 V, M7 0.865 V, M5 1.04 V,
M1 1.12 V. At ff_hot MC (0.086 V) and MQC (0.099 V) are the closest.

MQ's current per finger against its replica's (7 Iref/4) is 0.97 at ss_cold, 1.00 at tt and 1.04
at ff_hot, against 0.44, 0.62 and 0.78 on the first cut (H3).

## Attempts after the review

Figures are from `signoff sim signoff/jacana_wake.toml BENCH --schematic --corner CORNER --samples 0`
unless marked "scratch", which means the bench's own deck rerun on an edited copy of its netlist.

| attempt | what changed | figures | cause of what missed |
|---|---|---|---|
| 1 (H3, H2, H1) | VBQ replica cascoded by MRQC on VBP, twin likewise (MRQCX); 7 VQN units a replica finger; MQ and MQC 66 fingers; RQF, CQF and their bypass removed | power 16.05 mW tt, 26.34 mW ff_hot, 9.37 mW ss_cold; MQ per finger 1.02 of its replica at tt; gain least 18.04 (tt), 17.10 (ss_cold), 17.22 (ss_hot), 18.96 (ff_cold), 17.49 dB (ff_hot); S11 -8.71 dB ff_hot; NF 3.40 dB tt; wake_cnt0 ss_cold 465.38 ns, margin -182 ns | VBQ fell from VDD only behind VBP and C_Q, so S2 and Q reached their levels at the release; OUTI stayed high through the clamp, the servo drove G7 up to 1.43 V, and after the release G7 slewed at the two-unit tail for 600 ns. MQ at ss_cold kept 0.071 V over VDSsat |
| 2 (H1, H4, H5) | VBQ to VSS in power-down (MDQ replaces MUQ); G7 to VSS in power-down; R_P 4.1 to 4.9 um; MQD 20 to 16 fingers; M4 44 to 46 | wake_cnt0 ss_cold 283.38 ns, margin 0 (with VBQ alone changed: margin -58 ns); gain least 18.94 dB tt and 18.24 dB ff_hot, NF 3.21 dB tt, M2 fall 2.14 dB tt (scratch); MQ 0.107 V over VDSsat at ss_cold; power 16.61 mW tt, 27.27 mW ff_hot; sleep 32.3 uA ff_hot | with G7 low M7 holds OUTI at VDD and M4 leaks; with VBQ low MQC alone blocks the stack. Each alone leaks 2.0 and 4.0 uA at ff_hot (scratch), both 32 uA. The larger M4 and MQD's Q level raised the stack current |
| 3 (H1, H2, H3) | G7 back to VDD in power-down, 16 clamp tail units instead of 6 (MSET 10 um); MQ and MQC 62 fingers. After the full set showed M2's fall at 1.88 dB (ss_cold) and 1.79 dB (ss_hot) with MQD 16: MQD 18 and M4 50. Last, MSQX and MSQS 2 to 10 um (H2 at ff_hot) | the final figures below. Before the last step: wake_cnt0 margin 0 at ss_cold, ss_hot and ff_hot; power 15.79 mW tt, 25.92 mW ff_hot. For the last step (scratch, ss_hot): MQD 18 alone 1.95 dB; MQD 20 2.10 dB at NF 4.30 dB; M5's reference at 8 units 1.92 dB; M4 50 with MQD 16 1.92 dB; MQD 18 with M4 50 2.09 dB at NF 4.21 dB | gain, NF at ss_hot and linearity still miss (see "Shortfalls") |

## Final figures on the schematic

Every figure is from `signoff sim signoff/jacana_wake.toml BENCH --schematic --corner CORNER
--samples 0 --out build/fin3_BENCH_CORNER` on the commit that carries this page, BENCH and CORNER as
named in the row and column. The mismatch row is the noise bench with `--samples 20` at tt.

| figure (bench) | tt | ss_cold | ss_hot | ff_cold | ff_hot | target |
|---|---|---|---|---|---|---|
| gain least, 100 MHz to 1 GHz, dB (ac) | 18.51 | 17.58 | 17.62 | 19.47 | 17.89 | 18.74, 17.98, 17.79, 19.87, 17.97 extracted |
| gain at 500 MHz, dB (ac) | 20.39 | 20.12 | 20.31 | 20.77 | 19.16 | |
| S11 worst, dB (ac) | -10.04 | -9.95 | -10.04 | -10.42 | -8.73 | -8.40 at ff_hot with 40 fF to spare |
| NF worst, dB (noise) | 3.30 (1 GHz) | 3.12 (1 GHz) | 4.21 (1 GHz) | 3.09 (100 MHz) | 3.78 (100 MHz) | 3.3 tt; about 4.1 ss_hot |
| NF at 100 MHz, dB (noise) | 3.28 | 2.89 | 3.59 | 3.09 | 3.78 | |
| M1 share fall, dB (noise) | 17.00 | 15.03 | 13.13 | 20.28 | 20.55 | 6 |
| M2 share fall, dB (noise) | 2.36 | 2.17 | 2.09 | 2.51 | 3.08 | 2 |
| active power, mW (supply) | 16.04 | 9.42 | 14.55 | 16.50 | 26.33 | 16.5 tt, under 27 ff_hot |
| sleep current, uA (supply) | 0.015 | 0.0002 | 0.048 | 0.002 | 3.86 | 5 at ff_hot |
| speed-up switches on, uA (supply) | 0.0002 | 0.0000 | 0.0012 | 0.0000 | 0.143 | 1 |
| IIP3, dBm (twotone) | -14.27 | -18.57 | -14.18 | -14.61 | -10.61 | -15 tt, -18 every corner |
| IM3 slope (twotone) | 2.01 | 2.00 | 2.06 | 2.01 | 2.27 | 2 |
| input P1dB, dBm (compression) | -21.83 | -24.62 | -23.37 | -21.82 | -21.77 | -20 |
| mu least, 10 MHz to 10 GHz (stab) | 1.0048 | 1.0070 | 1.0071 | 1.0031 | 1.0029 | 1 |
| kick, peak-to-peak, mV (stab) | 0.473 | 0.497 | 0.515 | 0.369 | 0.405 | 1 |
| Iref after ramp and enable, uA (startup) | 39.76 | 23.94 | 38.46 | 37.54 | 62.26 | 10 |
| start-up leg, uA (startup) | 0.314 | 0.229 | 0.230 | 0.441 | 0.415 | 1 |
| wake_cnt0: time, READY margin, ns | | 283.38, 0 | 283.38, 0 | | 283.38, 0 | 500, 0 |
| wake_cnt0: tone gain, dB | | 20.06 | 20.26 | | 19.14 | |
| wake (CNT 10): time, READY margin, gain | 377.13 ns, 0 ns, 20.36 dB | | | | | 500, 0, 14 |

Under mismatch at tt (`noise --schematic --corner tt --samples 20 --out build/fin3_noise_mc_tt`) the
noise figure spans 3.17 to 3.61 dB (sigma 0.14 dB), M1's fall 16.61 to 17.55 dB and M2's fall 2.23 to
2.60 dB.

## Shortfalls

- Gain at 1 GHz is 0.23 dB under the old core's extracted figure at tt, 0.40 dB at ss_cold, 0.17 dB
  at ss_hot, 0.40 dB at ff_cold and 0.08 dB at ff_hot, before the 0.1 to 0.2 dB that extraction
  costs. The Q pole costs 1.5 dB and the OUTI pole 1.2 dB from 100 MHz to 1 GHz (scratch ac at tt on attempt 1);
  fewer MQC fingers did not help (0.04 dB). Two fewer MQD fingers would give back about 0.4 dB but
  take M2's fall under 2 dB at ss_hot, and a weaker M5 or more M4 fingers did not restore it.
- NF at ss_hot is 4.21 dB on the schematic against about 4.1. M4 is 34 % of the device noise at
  1 GHz at tt. NF at tt is 3.297 dB, inside 3.3 dB by 0.003 dB.
- S11 at ff_hot is -8.73 dB, 0.33 dB inside -8.40. At the review's 0.06 dB per 20 fF that leaves
  about 100 fF for drawn wiring at IN and S2, so the 40 fF of H7 holds on the schematic. M7 on S2's
  signal was not tried: its Cgs (about 0.17 pF) alone would cost about 0.5 dB of S11 at ff_hot.
- IIP3 is -14.27 dBm at tt, inside -15 dBm, and better than -18 dBm at every corner but ss_cold
  (-18.57 dBm). P1dB is 1.8 to 4.6 dB short of -20 dBm at every corner. No linearity attempt was
  made.
- Sleep current at ff_hot is 3.86 uA against 0.34 uA on the first cut, within the 5 uA limit but
  over the architecture's 2 uA core budget. It is MQC's off leakage now that MQ's gate idles at VSS.
- The servo's tail grows from 8 to 18 units while clamped, and G7 then settles within the clamp.
  The stab bench reads the clamped state as quiet (kick 1e-13 V), but the clamped loop's phase margin
  has not been read on its own.

## Not done

- Not run: the extracted core (the layout still holds the old core), `signoff run`, the crossings,
  the model bench, wake_cnt0 at tt and ff_cold, wake at any corner but tt.
- No linearity attempt (item 5), and M7 carrying signal (item 3) was weighed but not built.
- The new nets YR and YX in jw_bias carry no 5 fF wire estimate, unlike the other inner nets.

## First cut on the schematic (e633175)

Every run is `signoff sim signoff/jacana_wake.toml BENCHES --schematic --corner CORNER --samples 0`.
The noise bench's post script now names M2 by 215 um. Today's schematic figures come from the same
command on c109f30, today's extracted ones from the README.

| figure | corner | new core (schematic) | today | target |
|---|---|---|---|---|
| S11 worst, 100 MHz to 1 GHz | ff_hot | -8.54 dB | -8.40 extracted | -8.40 or better |
| NF worst | ss_hot | 4.13 dB (1 GHz) | 4.05 schematic, 4.18 extracted | about 4.15 schematic |
| NF worst | tt | 3.37 dB (100 MHz) | 3.18 schematic, 3.26 extracted | 3.3 |
| NF at 500 MHz | tt | 2.84 dB | 2.72 schematic | |
| gain least (1 GHz) | tt | 18.04 dB | 19.11 schematic | no lower than today |
| gain at 500 MHz | tt | 19.87 dB | 20.74 schematic | |
| gain least | ss_hot | 17.33 dB | 17.79 extracted | 17.79 |
| gain least | ff_hot | 17.38 dB | 17.97 extracted | 17.97 |
| gain least | ss_cold | 16.62 dB | 17.98 extracted | 17.98 |
| S11 worst | tt, ss_hot, ss_cold | -9.91, -9.70, -9.84 dB | -10.10 schematic at tt | -8 |
| M1 share fall | tt, ss_hot | 17.25, 13.82 dB | 18.27, 14.42 | 6 |
| M2 share fall | tt, ss_hot | 2.35, 2.31 dB | 2.73, 2.47 | 2 |
| active power | tt | 16.15 mW | 20.95 schematic, 21.51 extracted | 16.5 |
| active power | ff_hot | 30.06 mW | 34.7 extracted | under 27 |
| sleep current | tt, ff_hot | 0.0016, 0.35 uA | 0.18 uA ff_hot | 5 |
| IIP3 | tt | -13.94 dBm (slope 2.01) | -21.8 | -15 |
| IIP3 | ss_cold | -19.69 dBm (slope 2.00) | -24.5 | -18 |
| input P1dB | tt | -21.30 dBm | -24.26 schematic | -20 |
| input P1dB | ss_cold | -24.43 dBm | -28.4 | -20 |
| mu least | tt | 1.0050 (at 10 MHz) | 1.0049 | 1 |
| kick, peak-to-peak | tt | 0.47 mV | 0.47 | 1 |
| wake, READY margin | tt | 377.13 ns, 0 ns | 377.13 ns, 0 ns | 500 ns, 0 |

### Shortfalls of the first cut

- Gain is 0.5 to 1.4 dB below today's at every corner run. The tap lowers A' (the MQD load grew),
  and M4 and M5 make up only part of it. More gm5 A' costs IIP3 and the M2 fall, more gm4 costs NF.
- NF at tt is 3.37 dB against 3.3, worst at 100 MHz, where MQD's flicker and R_QG's thermal noise add
  (R_QG 3.4 % and MQD 12 % of the device noise there). An MQD of longer L and a larger divider
  capacitance are the next things to try. At ss_hot the schematic's 4.13 dB meets the schematic
  budget but leaves the extracted core little room under 4.2 dB.
- Power at ff_hot is 30.1 mW against 27. It rises 1.86 times from tt to ff_hot, against 1.61 times
  on today's core. The short-L MQ set by the VBQ replica is the likely cause, not yet confirmed by an
  operating point at ff_hot.
- IIP3 at ss_cold is -19.7 dBm against -18, and P1dB is 1.3 dB short at tt and 4.4 dB short at ss_cold.
  At ss_cold every current is about half of tt's (4.7 mA in all at the operating point) and X sits at
  0.28 V. Which device compresses first there has not been found yet.
- Not run: the wake bench beyond tt, the wake_cnt0 and startup benches, the corners beyond those listed, the crossings,
  the mismatch samples, the extracted core, and `signoff run`. At the time of this cut the
  layout still held the core before current reuse; it has since been redrawn (`jw_core_layout.md`).
