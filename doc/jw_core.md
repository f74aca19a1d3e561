# jw_core: the amplifier

jw_core holds M1, RD1, the M2 and M3 unit fingers, the cascode MC, the Q load (MQ and MQD), RF and
the second pair (M4, M5, M7). The coupling network is jw_couple, the bias lines come from jw_bias.
Figures below name the run that gave them.

## Operation

M1 is a plain common gate. Its gm + gmb (about 14 mS at 1.1 mA) and the Miller part of RF (RF over
1 + A', about 350 ohm) together give the 50 ohm match. RD1 (630 ohm) takes P to about 1.0 V, so the
gain from IN to P is about 8.

M2 (from S2, which follows IN through C_S) and M3 (from S3, which follows P through C_T) sum their
currents at X. The signal adds and M1's channel noise cancels when gm2/gm3 is about RD1/Rs; the M4
path moves the null to OUT, and the ratio was set there in `.noise`. M2 and M3 are the same unit
finger (5/0.2 um), 80 and 12 of them, each its own instance, so gm2/gm3 = 80/12 by construction and
under mismatch.

The cascode MC carries the current from X to Q, so the swing at Q never reaches the drains of M2 and
M3 and their Miller capacitance stays off S2 and the input. Its gate is on its own filtered line VBC,
from a replica that puts X at 2 Iref R_X (0.36 V at tt, 0.25 to 0.47 V over the corners), so Q can
swing about 0.3 V down at tt before MC leaves saturation.

The Q load is the pMOS source MQ (54 x 5/0.3 on VBQ, 6.7 mA) and a small diode MQD (5 unit fingers
at VGS = VQ). MQD runs at M2's current density, so its share of the Q current is a ratio, and it holds
A' = vQ/vS2 near 20. RF (7.2 kohm) ties S2 to Q, so VQ = VGS2 in DC and Q cannot drift.

The second pair adds the signal at OUTI. M4 (46 unit fingers of 5/0.2 from S2) carries the signal
around Q with none of Q's noise; the follower M5 (9 x 5.5/0.45 from G5) carries it from Q. M5's
current is set by its own reference: a servo in jw_bias holds OUTI at the source of an M5 replica
finger that carries 7 Iref/4, and drives M7's gate G7, so M7 (18 x 5/0.3) supplies whatever M4 draws
beyond M5. M5 stays weak (about 0.6 mA at tt), so M2's share falls by more than 2 dB, and a few mV
between the sources of M4 and M2 no longer move its current.

## Sizes

| device | size | reason |
|---|---|---|
| M1 | 10 x 5/0.15 | 1.1 mA from the VB1 replica; gm + gmb 14 mS for the match |
| RD1 | res_high_po 5.73 um x 9.84 um, 630 ohm | P near 1.0 V; gain to P about 8 |
| M2 | 80 x 5/0.2 | gm2 about 60 mS near weak inversion |
| M3 | 12 x 5/0.2 | gm2/gm3 = 6.7, the M1 null at OUT with the M4 path |
| MC | 34 x 5/0.15 | VDS about 0.45 V at tt; no Miller at S2 |
| MQ | 54 x 5/0.3 | 6.7 mA on VBQ |
| MQD | 5 x 5/0.2, diode | A' near 20, Q pole high |
| RF | res_high_po 1.41 um x 27.9 um, 7.2 kohm | DC of Q; Miller part at the input |
| M4 | 46 x 5/0.2 | 3.3 mA at M2's density |
| M5 | 9 x 5.5/0.45 | weak follower, current from its own reference |
| M7 | 18 x 5/0.3 | on G7, the servo's line |

L of M2, M3, M4 and MQD is 0.2 um. At 0.3 um the noise figure at 1 GHz reached 5.0 to 5.1 dB at
ss_hot because the larger gate capacitance at S2 loaded the input (see `failures.md`).

The drawn core is described in `jw_core_layout.md`. Its rails are metal3 and metal4, labelled at both
ends; the macro carries their resistance as labelled estimates (0.05 ohm on VSS, 0.04 ohm on VDD).

## Noise

The noise figure and the share falls are read by the noise bench on the extracted core, and the
README gives them at every corner. At ss_hot the worst point is 1 GHz: 4.18 dB with the core
extracted, 4.05 dB on the schematic with the macro's route estimates. The 100 MHz point carries the
flicker of M2, M3 and M4. The shares are of the whole output noise integrated over 100 MHz to 1 GHz,
with the port at 290 K.

M4's own channel noise is the largest single term after the source: it is not cancelled, and it is
compared with the signal at S2 rather than with the amplified signal at Q. A stronger M5 lowers the
noise figure but lowers M2's fall with it, so the M5 reference (7 units) is the balance of the two.

## Limits

- The OUTI pole is near 1.1 GHz, so the gain falls by about 2 dB from 500 MHz to 1 GHz.
- Active power at tt is 21.5 mW against the 22 mW limit (supply bench, jw_core extracted, sign-off run
  on 61c3c55), so there is little room for more current in the core.
- S11 is closest to its limit at the fast, hot corners (-8.40 dB at ff_hot in the sign-off run on
  61c3c55, -8.49 dB at the ff crossing at 1.71 V).

## Linearity of the drawn core

The two-tone bench (equal tones at 500 and 510 MHz, -50, -45 and -40 dBm a tone, read over the last
whole 100 ns beat period of a 300 ns run) and the compression bench (one 500 MHz tone, each level
read over ten periods after 180 ns) gave the figures below for the core described above, extracted.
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
