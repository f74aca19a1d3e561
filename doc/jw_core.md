# jw_core: the amplifier

jw_core holds M1, RD1, the M2 and M3 unit fingers, the cascode MC, the Q load (MQ and MQD), RF and
the second pair (M4, M5, M7). The coupling network is jw_couple, the bias lines come from jw_bias.
Figures below are from the whole `signoff run signoff/jacana_wake.toml` on commit e0dc709 (schematic,
with the labelled estimates), unless a line names another run.

## Operation

M1 is a plain common gate. Its gm + gmb (about 14 mS at 1.1 mA) and the Miller part of RF (RF over
1 + A', about 350 ohm) together give the 50 ohm match. RD1 (630 ohm) takes P to about 1.0 V, so the
gain from IN to P is about 8.

M2 (from S2, which follows IN through C_S) and M3 (from S3, which follows P through C_T) sum their
currents at X. The signal adds and M1's channel noise cancels when gm2/gm3 is about RD1/Rs; the M4
path moves the null to OUT, and the ratio was set there in `.noise`. M2 and M3 are the same unit
finger (5/0.2 um), 80 and 11 of them, each its own instance, so gm2/gm3 = 80/11 by construction and
under mismatch.

The cascode MC carries the current from X to Q, so the swing at Q never reaches the drains of M2 and
M3 and their Miller capacitance stays off S2 and the input. Its gate shares the filtered VB5 line.

The Q load is the pMOS source MQ (52 x 5/0.3 on VBQ, 6.4 mA) and a small diode MQD (5 unit fingers
at VGS = VQ). MQD runs at M2's current density, so its share of the Q current is a ratio, and its
5 mS holds A' = vQ/vS2 near 20. RF (7.2 kohm) ties S2 to Q, so VQ = VGS2 in DC and Q cannot drift.

The second pair adds the signal at OUTI. M4 (40 unit fingers of 5/0.2 from S2) carries the signal
around Q with none of Q's noise; the follower M5 (9 x 5.5/0.45 from G5) carries it from Q. M7 (18 x
5/0.3 on VBQ) supplies most of M4's current, so M5 stays weak (about 0.5 mA, 5 mS) and M2's share
falls by more than 2 dB. M4 mirrors M2's current density and M7 mirrors MQ, so M5's current is a
difference of two ratioed currents.

## Sizes

| device | size | reason |
|---|---|---|
| M1 | 10 x 5/0.15 | 1.1 mA from the VB1 replica; gm + gmb 14 mS for the match |
| RD1 | res_high_po 5.73 um x 9.84 um, 630 ohm | P near 1.0 V; gain to P about 8 |
| M2 | 80 x 5/0.2 | gm2 about 60 mS near weak inversion |
| M3 | 11 x 5/0.2 | gm2/gm3 = 7.3, the M1 null at OUT |
| MC | 34 x 5/0.15 | VDS about 0.4 V at tt; no Miller at S2 |
| MQ | 52 x 5/0.3 | 6.4 mA on VBQ |
| MQD | 5 x 5/0.2, diode | A' near 20, Q pole high |
| RF | res_high_po 1.41 um x 27.9 um, 7.2 kohm | DC of Q; Miller part at the input |
| M4 | 40 x 5/0.2 | 2.8 mA at M2's density |
| M5 | 9 x 5.5/0.45 | weak follower, 0.5 mA |
| M7 | 18 x 5/0.3 | 2.3 mA on VBQ |

L of M2, M3, M4 and MQD is 0.2 um. At 0.3 um the noise figure at 1 GHz reached 5.0 to 5.1 dB at
ss_hot because the larger gate capacitance at S2 loaded the input; at 0.2 um flicker still leaves the
100 MHz point at 3.46 dB at tt (see `failures.md`).

## Noise

| figure | tt | ss_hot |
|---|---|---|
| NF, worst 100 MHz to 1 GHz | 3.46 dB (100 MHz) | 4.33 dB (1 GHz) |
| NF at 100 MHz, flicker included | 3.46 dB | 3.81 dB |
| NF at 500 MHz | 2.96 dB | 3.56 dB |
| M1 share at P, at OUT | 0.670, 0.011 | 0.701, 0.018 |
| M1 share fall, P to OUT | 17.97 dB | 16.03 dB |
| M2 share at Q, at OUT | 0.265, 0.127 | 0.284, 0.146 |
| M2 share fall, Q to OUT | 3.21 dB | 2.90 dB |

Over all five corners NF is 3.09 to 4.33 dB and M2's share falls 2.41 (ss_cold) to 4.51 dB. Under 20
mismatch samples at tt NF stays within 3.38 to 3.65 dB and M1's share falls 17.58 dB or more.

The shares are of the whole output noise integrated over 100 MHz to 1 GHz, with the port at 290 K.
Spot shares at OUT, read from the per-device spectra of the same runs:

| source | tt 100 MHz | tt 1 GHz | ss_hot 100 MHz | ss_hot 1 GHz |
|---|---|---|---|---|
| port (290 K) | 0.451 | 0.452 | 0.416 | 0.369 |
| M4 | 0.228 | 0.225 | 0.231 | 0.253 |
| M2 (80 fingers) | 0.147 | 0.122 | 0.161 | 0.142 |
| MQ, M5, M7 together | 0.069 | 0.090 | 0.083 | 0.108 |
| M1 | 0.002 | 0.028 | 0.005 | 0.042 |
| gate resistance estimates | 0.010 | 0.014 | 0.010 | 0.014 |

M4's own channel noise is the largest single term: it is not cancelled, and it is compared with the
signal at S2 rather than with the amplified signal at Q.

## Limits of this cut

- M5's current is about a sixth of M4's, so an offset of a few mV between the sources of M4 and M2,
  or of tens of mV between those of M7 and MQ, moves it far (design review R2). The rails inside
  jw_core are ideal in the schematic.
- A tone of -40 dBm compresses: the transient gain at 500 MHz is 14.1 dB at ss_cold and 16.5 dB
  at tt against a small-signal gain of 18.5 to 20.5 dB. The swing at Q (A' near 21) reaches the
  cascode's source X, about 0.35 V below Q's DC level (see `failures.md`).
- The OUTI pole is near 1.1 GHz, so the gain falls by about 2 dB from 500 MHz to 1 GHz.
