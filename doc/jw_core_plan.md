# jw_core: plan of the current-reuse core

The next core keeps the two-fold noise cancellation of today's jw_core and changes three things. The
pMOS source MQ becomes a signal-carrying canceller, AC-coupled from S2 and cascoded by MQC. The
diode at Q (MQD), which sets the third-order intermodulation of today's core, takes its gate from a
capacitive tap of Q, so that it sees a third of Q's swing. M2 and M4 lose fingers, which frees the
input capacitance that MQ's gate adds at S2. This page gives the analysis behind the change, the
budget, the sizes and the first figures of the schematic cut on branch core-plan. Every figure names
the run that made it. The layout is today's and has not been redrawn, so every run of the new core
uses `--schematic`.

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

Operating point of the schematic at tt (`signoff sim signoff/jacana_wake.toml ac --schematic --corner
tt`, deck rerun with `op` and `show`). Shares are of the output noise of the devices at 1 GHz
(source excluded) from the noise bench at tt. Power is the supply bench's.

| branch | current (mA) | gm (mS) | gm/ID | noise share, 1 GHz |
|---|---|---|---|---|
| M1 and RD1 | 1.24 | 12.4 | 10.0 | M1 4.6 %, RD1 8.1 % |
| MQ and MQC (pMOS canceller, cascoded) | 4.63 | 30.5 (MQ) | 6.6 | 8.0 % |
| M2, 43 fingers | 2.49 | 32.7 | 13.0 | 15.7 % |
| M3, 12 fingers | 0.70 | 9.1 | 13.0 | 4.4 % |
| MQD (tapped diode, the linearity fix) | 1.42 | 17.5 (6 effective) | 12.3 | 10.5 % |
| M4, 44 fingers | 2.69 | 34.4 | 12.8 | 34.2 % |
| M5 (follower, from M4's branch) | 0.86 | 6.7 | 7.8 | 6.2 % |
| M7 (servo source, M4 less M5) | 1.83 | 8.2 | 4.5 | 4.0 % |
| bias, servo, VBP line, speed-up legs | about 0.5 | | | under 3 % |
| total, supply bench | 8.97 (16.15 mW) | | | |

MQ, M2, M3 and MQD form one stack, so the pMOS current is reused as 30 mS of canceller gm. The
linearity fix costs about 1.0 mA (1.8 mW) over a plain diode of equal conductance, which is why the
budget lands at 16.1 mW and not 15.

## Topology and sizes

| device | size | reason |
|---|---|---|
| M1 | 10 x 5/0.15 | unchanged: 1.24 mA from the VB1 replica, match with RF's Miller part |
| RD1 | res_high_po 5.73 x 9.84 um, 630 ohm | unchanged: P near 1.0 V |
| M2 | 43 x 5/0.2 unit fingers | with MQ the S2 side of the M1 null; 37 fewer fingers free 0.2 pF at S2 |
| M3 | 12 x 5/0.2 unit fingers | (gm2 + gmQ)/gm3 near 6.7 for the null at OUT |
| MC | 20 x 5/0.15 | cascode at M2's current; keeps Q's swing off S2 |
| MQ | 70 x 5/0.15 pfet | 4.6 mA on GQ; AC from S2 through C_Q, so 30 mS of gm at 0.33 pF |
| MQC | 70 x 5/0.15 pfet, gate VBP | cascode at MQ's density: MQ's Cgd sees no Miller gain |
| MQD | 20 x 5/0.2, gate QG | the Q load; a third of Q's swing at its gate |
| RF | res_high_po 1.41 x 27.9 um, 7.2 kohm | unchanged: Q DC = VGS2 |
| M4 | 44 x 5/0.2 | gm4 near a third of gm5 A', so M2's share falls more than 2 dB |
| M5 | 9 x 5.5/0.45 | follower at 9 Iref/4 a finger (0.86 mA) |
| M7 | 18 x 5/0.3 | servo source, supplies M4 less M5 |
| C_Q (jw_couple) | 3 units, 5.4 pF | 16 times MQ's gate load; bottom plate on GQ |
| R_Q (jw_couple) | res_high_po 0.35 x 18.3 um, 20 kohm | GQ takes VBQ; corner 1.5 MHz |
| C_Q1, C_Q2 (jw_couple) | 8 x 8 um (0.13 pF), 10 x 10 um (0.2 pF) | tap of a third at QG with MQD's gate; about 70 fF on Q |
| R_QG (jw_couple) | res_high_po 0.35 x 183 um, 200 kohm | QG takes Q's DC; its noise at 100 MHz is shunted by the divider |
| MRQ, MRQX (jw_bias) | 5/0.15 pfet, 10 VQN units each | the VBQ replica is now one MQ finger at 10 Iref/4 |
| MPD, R_P (jw_bias) | 5/0.15 pfet, 4.5 kohm at 10 Iref/4 | VBP puts Y (MQ's drain) one R_P drop below VDD |
| MSR8, MSR9 (jw_bias) | two more 4/1 VQN units | M5's reference at 9 Iref/4 |

The gate-resistance estimates in `spice/jacana_wake.spice` follow the finger counts (rg2 2.33 ohm,
rg4 2.27 ohm, rgq 1.9 ohm for MQ), with route estimates of 10 fF on GQ, 5 fF on QG and 15 fF on VBP.
M7 still carries no signal in this cut, so the servo's loop is unchanged.

## New DC lines and the clamp

| line | made by | tt | ss_cold | filter | while CLAMP is high |
|---|---|---|---|---|---|
| GQ (MQ's gate) | VBQ through R_Q | 0.782 V | 0.593 V | R_Q into C_Q | MTQN/MTQP (10/0.15) short R_Q |
| VBP (MQC's gate) | MPD and R_P at 10 Iref/4 | 0.315 V | 0.295 V | 107 kohm into 1.6 pF to VDD | MTPN/MTPP (10/0.15) short the filter |
| QG (MQD's gate) | Q through R_QG | 0.805 V | 0.810 V | R_QG into 0.4 pF (80 ns) | MTGN/MTGP (2/0.15) short R_QG |

In power-down VBQ, and through R_Q GQ, go to VDD as before, and MUP (1/0.15) pulls VBP to VDD, so
MQ and MQC are off. The wake bench at tt (`signoff sim signoff/jacana_wake.toml wake --schematic
--corner tt`) reads 377.13 ns from EN to a settled tone, a tone gain of 19.87 dB and a READY margin
of 0 ns, as today's core does. It has not been run at the slow corners, where the settling is
slowest.

## DC levels and headroom

| node | tt | ss_cold |
|---|---|---|
| P | 1.019 | 1.163 |
| S2 = Q = QG | 0.805 | 0.810 |
| X | 0.381 | 0.277 |
| Y | 1.375 | 1.424 |
| G5 | 1.386 | 1.480 |
| OUTI | 0.443 | 0.530 |
| G7 | 0.454 | 0.388 |

At ss_cold every device keeps VDS at least 0.1 V above VDSsat. The least margins are MQ 0.12 V,
M2 and M3 0.20 V, and MQC 0.45 V (`signoff sim ... ac --schematic --corner ss_cold`, deck rerun with
`op`).

## First figures on the schematic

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

## Shortfalls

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
  the mismatch samples, the extracted core, and `signoff run`. The layout and `signoff/jw_core.toml`
  still hold today's core, so runs without `--schematic` and LVS fail until the core is redrawn.
