# jw_core: the amplifier

jw_core holds M1, RD1, the M2 and M3 unit fingers, the cascode MC, the pMOS canceller MQ with its
cascode MQC, the Q load MQD, RF and the second pair (M4, M5, M7). The coupling network is jw_couple,
the bias lines come from jw_bias. The plan behind this core, its review, its branch budget and its
attempts are in `jw_core_plan.md`; figures below name the run that gave them.

## Operation

M1 is a plain common gate. Its gm + gmb and the Miller part of RF together give the 50 ohm match.
RD1 (630 ohm) takes P to about 1.08 V at tt, so the gain from IN to P is about 8.

Three transconductors sum their currents at Q. M2 (from S2, which follows IN through C_S) and M3
(from S3, which follows P through C_T) reach Q through the cascode MC, and the pMOS MQ, whose gate GQ
takes S2's signal through C_Q, reaches Q through its cascode MQC. The stack MQ, MQC, MC and M2 with
M3 carries one current, so the pMOS current that the old core spent in a plain source now gives
about 28 mS of canceller gm. The signal adds and M1's channel noise cancels when (gm2 + gmQ)/gm3 is
about RD1/Rs; the M4 path moves the null to OUT. M2 and M3 are the same unit finger (5/0.2 um), 43
and 12 of them, each its own instance, so their ratio holds by construction and under mismatch.

The Q load is MQD, a diode whose gate QG takes a third of Q's swing through a capacitive tap (C_Q1,
C_Q2 in jw_couple) and Q's DC through R_QG. On the old core the plain diode at Q set IM3: its
current compresses, and a load that compresses expands the gain. At a third of the swing its cubic
current falls by about 19 dB for the same load conductance. RF (2.1 kohm) ties S2 to Q, so VQ = VGS2
in DC and Q cannot drift.

The second pair adds the signal at OUTI. M4 (50 unit fingers of 5/0.2 from S2) carries it around Q
with none of Q's noise; the follower M5 (9 x 5.5/0.45 from G5) carries it from Q. M5's current is set
by its own reference through the servo in jw_bias, which drives G7 so that M7 supplies whatever M4
draws beyond M5. M7's gate G7A takes G7's DC through R7 and S2's signal through C7 (both in
jw_couple), so M7 and M4 form a complementary pair on S2. At the trough of OUTI, where M5 runs out of
current, M7 then gives up current and pulls OUTI down with M4.

## Sizes

| device | size | reason |
|---|---|---|
| M1 | 10 x 5/0.15 | 1.14 mA from the VB1 replica; the match with RF's Miller part |
| RD1 | res_high_po 5.73 um x 9.84 um, 630 ohm | P near 1.08 V; gain to P about 8 |
| M2 | 43 x 5/0.2 | the S2 side of the M1 null with MQ; fewer fingers than before free the input capacitance that MQ's gate adds |
| M3 | 12 x 5/0.2 | (gm2 + gmQ)/gm3 near 6.7, the M1 null at OUT with the M4 path |
| MC | 20 x 5/0.15 | cascode at M2's current; no Miller at S2 |
| MQ | 62 x 5/0.15 pfet on GQ | 4.3 mA at its replica's density, 28 mS of canceller gm |
| MQC | 62 x 5/0.15 pfet on VBP | cascode at MQ's density: MQ's Cgd sees no Miller gain, and the replica copies MQ's VSD |
| MQD | 18 x 5/0.2 on QG | the Q load at a third of Q's swing; 18 fingers hold M2's share fall over 2 dB at ss_hot |
| RF | res_high_po 1.41 um x 8 um, 2.1 kohm | DC of Q; its Miller part raises the input conductance at 1 GHz, so the match holds behind the pad |
| M4 | 50 x 5/0.2 | 2.9 mA at M2's density; M2's share fall against the larger A' |
| M5 | 9 x 5.5/0.45 | weak follower, current from its own reference |
| M7 | 18 x 5/0.3 pfet | on G7A, DC from the servo and AC from S2; shorter M7 moved G7, where the servo's offset took M5's current |

L of M2, M3, M4 and MQD is 0.2 um. MQ and MQC are at 0.15 um and would leak 3.9 uA at ff_hot in
power-down, so both are held off there: MQC by VBP at VDD, MQ by GQ at VDD (`jw_bias.md`). The
sleep current at ff_hot is 0.50 uA (CI run on 513ae9e).

## Input admittance at 1 GHz

S11 is worst at 1 GHz at every corner, and worst of all at ff_hot. The table splits the admittance
into IN at 1 GHz at ff_hot, jw_core extracted, by branch. Each branch was given a 0 V sense source in
a copy of the `signoff sim ... ac --corner ff_hot` netlist (M1's source, RF's S2 end, the S2 ends of
C_Q, R_T and the bypass switches, the gate resistors rg2 and rg4, C_S and its bottom-plate estimate),
IN was driven by a 1 V source, and each branch current was divided by V(IN). Branches that hang on
S2 are therefore referred to IN through C_S. The wiring is the difference between the full extraction
and a copy without the core's extracted capacitors on IN, S2, G2, G4 and GQ, plus the labelled
estimates on IN and S2. The parts add up to the total within 0.1 fF. The runs were scratch copies,
made while sizing and not kept.

| part | G before (mS) | C before (fF) | G after (mS) | C after (fF) |
|---|---|---|---|---|
| M1 (source at IN) | 10.49 | 411 | 10.49 | 411 |
| RF's Miller part | 1.80 | -192 | 4.70 | -484 |
| M2 (43 gates) | 0.62 | 516 | 0.59 | 530 |
| M4 (gate) | 2.35 | 704 | 2.31 | 727 |
| MQ's gate through C_Q | -0.08 | 343 | -0.09 | 356 |
| C_S's bottom plate (estimate) | 0 | 170 | 0 | 247 |
| R_T to S3, bypass switches at S2 | -0.21 | 29 | -0.21 | 30 |
| wiring: core extraction, IN and S2 estimates | 0.43 | 192 | 0.39 | 202 |
| total | 15.39 | 2174 | 18.19 | 2019 |

Before the change the input was 65 ohm in parallel with 2.17 pF, after it 55 ohm with 2.02 pF.
The lower RF took 0.15 pF off the input as well, through its negative Miller capacitance.

## Match behind the pad

The kit's analog pads sit between the board and IN (`jw_pad` in `bench/board.spice`). The
minimum-ESD pad adds one diode pair (92 to 115 fF over the corners) and 416 fF of pad metal, about
0.5 pF in all. With 2.17 pF at IN and 65 ohm at ff_hot the input matched to -8.47 dB without the pad
and -7.11 dB behind it. A 2.7 pF input needs a parallel conductance between 19 and 36 mS at 1 GHz to
reach -8 dB, so the real part was raised.

RF sets that real part through its Miller conductance. At 2.6 kohm (10 um instead of 27.9 um) RF
adds 2.9 mS at 1 GHz at ff_hot. The lower RF also lowers the input resistance at 100 MHz, where the
port's voltage gain then falls and M4's noise, which is not cancelled, counts for more. C_S was
raised from 11 to 16 units (28.8 pF) to recover that, because S2 then keeps 0.92 of IN at 100 MHz
against 0.88 before, and that costs 77 fF more bottom plate at IN. A lower RD1 raised the real part
less than it cost in noise figure and was not kept (`failures.md`).

| figure, jw_core extracted | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| S11 without a pad, before (dB) | -9.90 | -9.92 | -10.01 | -9.92 | -8.47 |
| S11 without a pad, after (dB) | -11.72 | -11.68 | -11.87 | -10.98 | -10.02 |
| S11 behind the minimum-ESD pad, before (dB) | -8.22 | -8.21 | -8.26 | -8.38 | -7.11 |
| S11 behind the minimum-ESD pad, after (dB) | -9.64 | -9.55 | -9.67 | -9.36 | -8.37 |
| S11 behind the five-pair ESD pad, after (dB) | -7.37 | -7.17 | -7.20 | -7.54 | -6.55 |
| noise figure without a pad, before (dB) | 3.41 | 3.28 | 4.40 | 3.09 | 3.77 |
| noise figure without a pad, after (dB) | 3.42 | 3.24 | 4.35 | 3.31 | 3.99 |
| noise figure behind the minimum-ESD pad, after (dB) | 3.49 | 3.31 | 4.43 | 3.32 | 3.99 |
| noise figure behind the five-pair ESD pad, after (dB) | 3.72 | 3.55 | 4.73 | 3.33 | 4.00 |
| M1's share fall, after (dB) | 19.21 | 16.52 | 14.71 | 18.82 | 20.54 |
| M2's share fall, before (dB) | 2.42 | 2.15 | 2.10 | 2.63 | 3.22 |
| M2's share fall, after (dB) | 2.95 | 2.58 | 2.55 | 3.23 | 3.91 |
| gain, least, after (dB) | 18.18 | 17.08 | 17.14 | 19.20 | 17.64 |
| mu behind the minimum-ESD pad, after | 1.0047 | 1.0070 | 1.0071 | 1.0030 | 1.0028 |

The figures come from `signoff sim signoff/jacana_wake.toml ac noise pad --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0` and `... stab supply ...` with jw_core extracted, before
and after the change. Power, mu without the pad and the kick did not move (16.46 mW at tt, mu least
1.0028 at ff_hot). The noise figure behind the five-pair pad reaches 4.73 dB at ss_hot, so that pad
does not meet the noise row. The noise figure at ff_cold and ff_hot rose by 0.22 dB, at 100 MHz,
where the lower input resistance costs the port's voltage gain.

## What sets IM3

The device that set IM3 on the core before current reuse was found by two-tone runs with one gate's
swing removed (its gate fed from its node through 1 Mohm with 1 nF to VSS, so the DC stays) and by
each device's third-order current from a DC sweep about its operating point, combined with its
swing and transimpedance from `.ac`. The runs were copies of `signoff sim signoff/jacana_wake.toml
twotone --corner tt` on the extracted core, made while planning and not kept.

| run (tt, jw_core extracted, -50 and -45 dBm a tone) | gain (dB) | IM3 at -45 dBm (dBc) | IIP3 (dBm) |
|---|---|---|---|
| whole core | 20.63 | -46.34 | -21.83 |
| M3's gate held (no M3 signal) | 16.96 | -58.26 | -15.87 |
| M5's gate held (only the M4 path reaches OUTI) | 9.87 | -60.64 | -14.68 |
| M4's gate held | 18.07 | -42.40 | -23.80 |
| M2's gate held | 16.88 | -52.33 | -18.84 |
| MQD replaced by a linear 166 ohm (what-if) | 19.78 | -65.11 | -12.44 |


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
the zero of g3). The expansion came from the diode load at Q, whose gate swung 16 times IN; M3 was
next. The new core puts a third of Q's swing on MQD's gate.

## What sets the input P1dB

The output stage compresses first, and within it M5. Two kinds of run showed it, both copies of the
compression deck of `signoff sim signoff/jacana_wake.toml compression --schematic --corner
tt,ss_cold` on commit cd59682, edited and not kept. In the first, one gate's swing was removed as in
the IM3 table (the gate fed from its node through 1 Mohm with 1 nF to VSS at the gate side), with the
sweep carried on to -9 dBm. In the second, the tone's fundamental was read at each node, and 0 V
sources in the drains of M4, M5 and M7 gave their currents over the last 20 ns of a 400 ns run.

| run (schematic, 500 MHz tone) | gain, tt (dB) | P1dB, tt (dBm) | gain, ss_cold (dB) | P1dB, ss_cold (dBm) |
|---|---|---|---|---|
| whole core, before the change | 20.40 | -22.57 | 20.12 | -25.27 |
| M5's gate held (M4's path alone, M5 a 1/gm load at OUTI) | 9.01 | -21.66 | 8.52 | -26.49 |
| M4's gate held (the Q path alone) | 18.05 | -24.84 | 17.88 | -27.02 |

Gain at each node at -24 dBm against -40 dBm:

| node | tt (dB) | ss_cold (dB) |
|---|---|---|
| Q | +0.12 | +0.69 |
| G5 | +0.11 | +0.67 |
| OUTI | -0.56 | -1.35 |

Q and G5 still expand at -24 dBm, while OUTI has lost 0.7 dB (tt) and 2.0 dB (ss_cold) against G5.
At that level M5's current falls to 0.08 mA at the trough of OUTI at tt (0.84 mA at rest) and to
zero at ss_cold (0.55 mA at rest), so M5 is cut off for part of each period. M4 cannot take over,
because its current rises only to 2.99 mA at tt (2.89 mA at rest) while OUTI falls to 0.25 V, 0.14 V
above its VDSsat. With M5's gate held, M5 still cuts off as a 1/gm load at OUTI, which is why that
run compresses early at ss_cold. Q is next: at -21 dBm (tt) it swings from 0.24 to 1.16 V, where MC
and MQC leave saturation, and has lost 0.5 dB.

## Output stage

M7's gate is AC-coupled from S2 (C7, 1.8 pF) and takes the servo's G7 through R7 (20 kohm, bypassed
while CLAMP is high), so M7 and M4 form a complementary pair on S2 and M7 gives up current at the
trough. M5 keeps its nine fingers. A stronger M5 is not possible here. With OUTI at 0.25 V over
M4's VDSsat plus the swing of a -20 dBm tone (about 0.67 V) and M5's VGS of 0.95 V at ss_cold
(before its body effect grows), G5 would sit at 1.62 V or more, above the 1.56 V that leaves 0.15 V
to VDD. Every finger added to M5 also lowers M2's share fall by
about 0.3 dB at ss_hot, because the fall is 20 log10(1 + gm4 / (gm5 A')). Figures are from scratch
copies of the benches on the schematic (compression at tt and ss_cold, noise at ss_hot, supply and
ac at ff_hot), except the rows for L = 0.2 um (`signoff sim signoff/jacana_wake.toml BENCH
--schematic` on commit 11325d8) and the last row (the same on the commit that carries this page).

| output stage | P1dB tt (dBm) | P1dB ss_cold (dBm) | M2 fall ss_hot (dB) | other |
|---|---|---|---|---|
| before: M5 9, M7 18 x 5/0.3 on G7 | -22.57 | -25.27 | 2.09 | S11 -8.73 dB at ff_hot |
| M5 13 fingers, M7 on G7 | -22.41 | -25.23 | | |
| M5 13, M7 5/0.3 from S2 | -21.45 | -23.88 | 1.41 | S11 -8.06 dB at ff_hot |
| M5 9, M7 5/0.15 from S2 | -22.33 | -24.83 | 2.56 | sleep 6.16 uA at ff_hot |
| M5 11, M7 5/0.15 from S2 | | | 1.97 | |
| M5 9, M7 5/0.2 from S2 | -21.68 | -24.24 | 2.44 | S11 -8.16 dB at ff_hot; the drawn row fails LVS |
| M5 9, M7 5/0.3 from S2, C7 5.4 pF | -21.52 | -24.07 | 2.29 | S11 -8.06 dB at ff_hot; the wake at ss_cold creeps |
| M5 9, M7 5/0.3 from S2, C7 1.8 pF (kept) | -21.68 | -24.35 | 2.29 | S11 -8.17 dB at ff_hot |

M7 stays at 5/0.3. At L = 0.15 um the servo settles G7 at 0.78 V instead of 0.42 V (tt), where
its systematic offset lifts OUTI by 13 mV and takes 12 % of M5's current, and M7's off leakage
raised the sleep current at ff_hot by 2.3 uA. At 0.2 um (gm7 10.5 mS at tt against 8.5 mS) the
offset still took 5 % of M5's current, so the P1dB was no better than at 0.3 um, and the drawn row,
which straps only the top gate pads, fails LVS once the pads alternate below 0.26 um. C7 is 1.8 pF and the
servo's CC 4.7 pF, so that the servo still drives 6.5 pF. Through R7 the servo charges C7 as part of
its own compensation, and with C7 at 5.4 pF G7 was still 0.12 V from its level at the end of the
wake_cnt0 run at ss_cold, where M7's gm, now part of the gain, made the tone creep by 0.9 dB.

The new stage does not cost IIP3. The two-tone IIP3 on the schematic is -14.04 dBm at tt, -18.46 dBm at ss_cold
and -10.28 dBm at ff_hot, against -14.27 and -18.57 dBm at tt and ss_cold before the change
(`signoff sim signoff/jacana_wake.toml twotone --schematic`).

## The margins core as built

The pad match above was sized with RF at 10 um and M7 on G7; the output stage beside it was sized
with RF at 27.9 um. Together, M7's gate and Miller capacitance through C7 cost S11 behind the pad
0.4 dB at ff_hot (-7.74 dB with RF at 10 um, `signoff sim ... pad --corner ff_hot` with jw_core
extracted, scratch), so RF went to 8 um (2.1 kohm), which read -8.16 dB there; C7 at 1.2 pF instead
of RF's change gained only 0.04 dB. The whole sign-off of that core (CI run on 826cb49, jw_core
extracted) gives:

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| S11 without a pad (dB) | -11.32 | -11.45 | -11.66 | -10.38 | -9.70 |
| S11 behind the minimum-ESD pad (dB) | -9.38 | -9.38 | -9.52 | -8.95 | -8.16 |
| noise figure, worst in the band (dB) | 3.29 | 3.03 | 4.10 | 3.36 | 3.92 |
| M2's share fall (dB) | 3.49 | 3.08 | 2.99 | 3.85 | 4.58 |
| gain, least (dB) | 18.56 | 17.49 | 17.56 | 19.53 | 18.06 |
| IIP3 of the transistors (dBm) | -8.93 | -14.33 | -9.65 | -9.39 | -8.38 |
| input P1dB, settled (dBm) | -20.20 | -23.35 | -22.21 | -19.25 | -20.07 |

IIP3 rose by 4 to 5 dB at every corner, most of it with the lower RF (the table below). The M2
share fall rose with it, which points to a lower gain from S2 to Q (A'), so that Q and the tapped
MQD swing less; no run isolated that cause. The settled P1dB still misses
-20 dBm at four corners, because M5 cuts off at the trough of OUTI.

## Limits

- Gain is 0.4 to 0.9 dB below the old core's over the corners (extracted, CI run on 69f4324), because
  the tapped load lowers A'. With RF at 2.1 kohm and M7 driven, M2's share fall at ss_hot is 2.99 dB
  against its 2 dB row (2.10 dB with RF at 7.2 kohm).
- Input P1dB misses -20 dBm at four corners (the section above). With RF at 10 um and M7 on G7 the
  linearity figures were as the table below gives (jw_core extracted, `signoff sim signoff/jacana_wake.toml twotone --corner C` and
  `... compression --corner C` after the change).

| corner | IIP3 (dBm) | IM3 slope (dB/dB) | input P1dB, settled (dBm) |
|---|---|---|---|
| tt | -10.33 | 2.04 | -21.43 |
| ss_cold | -15.43 | 1.99 | -24.53 |
| ss_hot | -10.77 | 2.21 | -23.12 |
| ff_cold | -10.43 | 2.01 | -20.79 |
| ff_hot | -9.33 | 2.24 | -20.74 |
- The OUTI pole is near 1.1 GHz, so the gain falls by about 2 dB from 500 MHz to 1 GHz.

## Linearity of the core before current reuse

The two-tone bench (equal tones at 500 and 510 MHz, -50, -45 and -40 dBm a tone, read over the last
whole 100 ns beat period of a 300 ns run) and the compression bench (one 500 MHz tone, each level
read over ten periods after 180 ns) gave the figures below for the drawn core of the specification's sign-off (MQ a plain pMOS source of 54 x 5/0.3, MQD 5 diode fingers on Q, M2 80 fingers), extracted.
They come from `signoff sim signoff/jacana_wake.toml twotone --corner C` and `... compression
--corner C` on commit 91bc1a7, before the core was changed. IM3 rose 1.97 to 2.01 dB per dB against
the tones between -50 and -45 dBm at every corner, and a3 has a1's sign at every corner (the gain
expands before it compresses).

| corner | IIP3 (dBm) | IIP3 read at -40 dBm (dBm) | input P1dB, settled (dBm) | P1dB read at 20 ns (dBm) |
|---|---|---|---|---|
| tt | -21.82 | -21.55 | -23.63 | -24.08 |
| ss_cold | -25.49 | -24.58 | -27.76 | -28.45 |
| ss_hot | -21.98 | -21.46 | -24.88 | |
| ff_cold | -21.84 | -21.47 | -23.54 | |
| ff_hot | -15.89 | -15.47 | -21.16 | -21.08 |

The last column is the compression bench as it was before, from the sign-off run in the README's
earlier results. At ss_cold the levels above -18 dBm still moved by up to 0.2 dB between 180 and
200 ns, so the deep compression there is read a little early; the levels near P1dB had settled to
0.01 dB.

## The gain-step mode's operating points

In low gain SA takes M3's drains (X3) off X and SB puts the replica M3R in their place
(`jw_step.md`), so MQ's one current keeps its path and the nodes of the signal path stay where they
are. The ac bench prints them in both modes at every corner (CI run on 513ae9e, jw_core extracted);
G7, which the servo sets, moves most, by at most 1.3 mV at ff_hot:

| node | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| P high / low (V) | 1.0661 / 1.0661 | 1.1726 / 1.1726 | 0.9370 / 0.9371 | 1.1664 / 1.1664 | 0.9505 / 0.9506 |
| S2 high / low (V) | 0.8032 / 0.8030 | 0.8260 / 0.8259 | 0.8038 / 0.8035 | 0.8059 / 0.8057 | 0.8007 / 0.8004 |
| S3 high / low (V) | 0.8032 / 0.8030 | 0.8260 / 0.8259 | 0.8038 / 0.8035 | 0.8059 / 0.8057 | 0.8007 / 0.8004 |
| Q high / low (V) | 0.8032 / 0.8030 | 0.8260 / 0.8259 | 0.8038 / 0.8035 | 0.8059 / 0.8057 | 0.8007 / 0.8004 |
| G5 high / low (V) | 1.3890 / 1.3890 | 1.4890 / 1.4890 | 1.3430 / 1.3430 | 1.4519 / 1.4519 | 1.3157 / 1.3157 |
| OUTI high / low (V) | 0.4434 / 0.4434 | 0.5302 / 0.5302 | 0.3945 / 0.3945 | 0.5080 / 0.5080 | 0.3644 / 0.3645 |
| G7 high / low (V) | 0.4198 / 0.4207 | 0.2981 / 0.2986 | 0.3860 / 0.3868 | 0.4568 / 0.4576 | 0.5116 / 0.5129 |

Under mismatch (20 samples at tt) the largest move of Q, S2, G7 and OUTI is 2.4 mV, because M3R
matches M3 only at random; the row gain_step_dc_mismatch holds it to 5 mV.

