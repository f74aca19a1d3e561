# Gain-step mode: plan

The macro gains a pin GAIN_LO. With GAIN_LO low the amplifier is the high-gain core of today. With
GAIN_LO high its gain at 500 MHz is 12 dB lower, the input stays matched, and the input P1dB rises
from about -23 dBm to about -9 dBm. The AGC of the receiver sets the pin while the macro is on. The
mode has no clamp and no sequencer step, and every switch leaves the DC operating point where it is.
The figures on this page come from scratch copies of the `ac`, `pad`, `noise` and `compression`
decks of `signoff sim signoff/jacana_wake.toml BENCH --schematic` on commit badd150, with the switch
network below added to the netlist. They were not kept.

## What limits the input P1dB in low gain

A shunt at OUT or OUTI alone makes things worse. M5 is a follower with 0.55 mA at ss_cold, and a
lower impedance at OUTI makes it deliver more current for the same swing at G5, so it cuts off
earlier. With a 40 ohm shunt at OUT and nothing else, P1dB fell to -23.6 dBm at tt and -26.4 dBm at
ss_cold. The step therefore lowers the swing at G5 with the swing at OUTI.

The front end limits next. P sits about 8 times above IN and drives M3's gate through C_T, so at
-18 dBm M3's gate swings about 0.32 V. M3's current then rectifies, and its extra DC current is drawn
from Q through MC. Q and S2 fall by 20 mV at -20 dBm (ss_cold), M4's current falls with S2, and the
gain drops by 1 dB near -22 dBm however the output is shunted. An AC shunt at X or at Q lowers the
signal of M3 at Q but not its rectified current. M3 therefore leaves the signal path in low gain.

| low-gain try at ss_cold (ideal shunts, schematic) | gain at 500 MHz (dB) | input P1dB (dBm) |
|---|---|---|
| 40 ohm at OUT | 10.0 | -26.4 |
| 150 ohm at Q, 2.1 kohm across RF, 40 ohm at OUT | 5.8 | -22.7 |
| M3's drain to Q through 500 ohm with 100 pF to VSS, 1.5 kohm across RF, 40 ohm at OUT | 4.9 | -21.3 |
| M3 off with a replica at X, 1.5 kohm across RF (no shunt) | 15.2 | -11.5 |
| M3 off with a replica at X, 1.5 kohm across RF, 100 ohm at Q, 100 ohm at OUT | 7.5 | better than -8 |

## The switch network

A new leaf, jw_step, holds every switch. jw_core changes only in that M3's drains become a net of
their own (X3) and X and X3 become ports. GAIN_LO is buffered in jw_ctl into GL (high in low gain)
and GH (its inverse).

| part | high gain | low gain | sizes |
|---|---|---|---|
| SA, nfet from X3 to X, gate GH | on: M3 drives X as before | off: M3's drain floats and M3 carries no current | 8 x 5/0.15; narrower switches cost high gain and the match (10 um: 0.33 dB of gain at tt) |
| M3R, 12 x 5/0.2 nfet, gate S3F | drain open through SB | takes M3's DC current from X | the same unit finger and count as M3, at the same VGS and VDS |
| SB, nfet from M3R's drain to X, gate GL | off | on | as SA, so M3R sits at M3's VDS |
| S3F, S2 through 19 kohm with 1.8 pF to VSS | | S2's DC without its signal, 35 ns | res_high_po_0p35 as R_T, one MIM unit |
| feedback beside RF: Q, 2 pF, A, switch SP, B, 300 ohm, 2 pF, S2 | SP off | SP on: Q's swing falls and the input keeps its real part | A and B held at VSS by 19 kohm each, so SP (2 x 5/0.15) switches at 0 V |
| G5 divider: G5, 1.8 pF, G5L, switch S5 to VSS | S5 off, G5L held at VSS by 19 kohm | S5 on: G5 carries 0.75 of Q's swing | S5 4 x 5/0.15 |
| OUT shunt: OUT, two 5p73 L=1 in parallel (65 ohm), switch SO to VSS | SO off | SO on | SO 8 x 5/0.15 |

DC stays put because no switch closes a DC path. OUT rests at 0 V, A, B and G5L rest at VSS in both
modes, and the feedback path is AC-coupled at both ends. MQ sets the stack's one current, so SA
alone would move Q (K4); the replica takes exactly M3's current at the same edge, from the same node.
Q read 0.8016 V in low gain against 0.8011 V in high gain at tt. A switch across Q and S2 at their
0.8 V would need a transmission gate, whose on-resistance is 364 ohm at tt and 1.7 kohm at ss_cold
(2 x 5/0.15 each side); the AC-coupled feedback path avoids it.

The mode's figures (schematic, every corner, switch network as in the table; step is high minus
low gain at 500 MHz):

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| gain, high / low (dB) | 20.35 / 7.91 | 20.03 / 7.19 | 20.19 / 7.80 | 20.74 / 7.59 | 19.23 / 8.21 |
| step (dB) | 12.44 | 12.84 | 12.40 | 13.14 | 11.02 |
| S11 behind the minimum-ESD pad, low gain (dB) | -10.50 | -10.04 | -10.06 | -9.83 | -9.69 |
| noise figure, low gain, worst in the band (dB) | 7.71 | 6.88 | 8.02 | 8.54 | 8.00 |
| input P1dB, low gain, settled (dBm) | -8.59 | -7.56 | -9.33 | -8.75 | -9.85 |

The switches cost the high-gain noise figure 0.25 dB at ss_hot (3.94 to 4.19 dB on the schematic):
SA 0.12 dB, since X3 sits behind its on-resistance and M3's path lags M2's at 1 GHz, the feedback
path 0.06 dB, the G5 divider 0.05 dB and SB 0.02 dB. The extracted core read 4.10 dB, so it is
expected near 4.35 dB against the 4.5 dB row. S11 behind the minimum-ESD pad at ff_hot is -8.58 dB
with the switches off, against -8.56 dB without them (schematic).

## Rows and benches

A deck takes GAIN_LO from a parameter `gain_lo`, 0 unless a row sets it with `at`. The `ac` deck
runs both modes and prints the step. New project rows, every corner unless stated: step 10 to 14
dB; S11 in low gain at most -8 dB without and with the minimum-ESD pad; noise figure in low gain
minus the step at most 4.5 dB; settled input P1dB in low gain at least -18 dBm; two-tone IIP3 in low
gain printed, with a stretch row at 0 dBm; a 500 MHz tone within 1 dB of its new amplitude 100 ns
after a GAIN_LO edge, both ways; supply power in low gain no higher than in high gain at tt; mu in
low gain (with the pad too) and the kick bench in low gain; the wake rows with GAIN_LO high. The
model takes `gain_lo` with a1, a3 and its soft limit for each mode, and its gain follows the edge
after the transistors' switching time.

CPU time: CI took 125 CPU minutes on 9235b3a. Low gain adds a compression sweep (about 20 CPU
minutes for five corners), a two-tone run (about 15), the edge bench (about 10), the wake with GAIN_LO
high (about 12), the kick bench (about 6) and the small-signal decks (about 3), about 190 CPU minutes
in all, under the 200-minute limit with little to spare.
