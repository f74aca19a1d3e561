# Design failures

Each entry gives what failed, its cause and the fix. "Sizing sweep" figures come from runs of the
core and coupling network at tt with ideal bias voltages in place of jw_bias, made while sizing and
not kept; "signoff sim" figures are single-bench runs of the whole macro on the schematic, made while
designing; the others name their run.

## Noise figure

The noise-figure row took five recorded attempts before it was met at every corner.

| attempt | design | figure | cause |
|---|---|---|---|
| 1 | plan as written: strong M4, weak follower, pMOS Q load, no cascode | NF 6 to 7 dB at tt (sizing sweep) | M4's own noise is not cancelled; it made 36 to 48 % of the output noise |
| 2 | strong follower, M7, diode at Q, no cascode, L 0.3 um | NF 4.62 dB at tt at 1 GHz, M2 fall 1.88 dB (noise bench by hand, ideal bias) | Miller capacitance of M2 at S2 (A' 25 to 40) loaded the input; the Q pole near 500 MHz |
| 3 | cascode at Q, resistor in the Q load, weak M5 | NF 4.22 dB at tt, 6.23 dB at ss_hot; M2 fall 1.23 to 6.4 dB under mismatch (signoff sim) | M5's current was the difference of a resistor-set M4 current and a VBQ-set M7 current: at ss_hot M5 nearly turned off |
| 4 | cascode, diode share of the Q load, ratioed M7, L 0.3 um | NF 4.19 dB at tt, 5.25 dB at ss_hot (signoff sim) | the gate capacitance of M2 and M4 at S2, with M4's Miller, loaded the input at 1 GHz |
| 5 | as 4 with L 0.2 um and 80 M2 fingers | NF 3.09 to 4.33 dB over the corners (sign-off run on e0dc709) | met |

At L = 0.15 um the same design read 3.79 dB at ss_hot but 4.89 dB at ff_hot and a gain of 13.9 dB
there, with OUTI and X near 0.35 V (signoff sim), so L = 0.2 um was kept.

**Weak first sizing.** The first sizing gave 7 to 8 dB because M2 and M3 shared 1.4 mA (gm2 13 mS):
the pMOS Q load of L = 0.5 um was biased 0.8 V below VDD, close to its threshold of about 1 V
(sizing sweep). The Q load now carries 6.4 mA.

**Source degeneration of M5.** To give M5 more current for the output swing with the same gm, M5 was
raised to 1 mA with 100 ohm in its source. OUTI fell to 0.29 to 0.36 V, M4 left saturation and NF rose
to 5.07 dB at ss_hot (signoff sim). Not kept.

## Output

**Compression at -40 dBm.** The wake bench's transient gain at 500 MHz is 14.1 dB at ss_cold and
16.5 dB at tt (sign-off run on 8799eff), against a small-signal gain of 18.5 to 20.5 dB. With the
tone 10 dB lower the same ss_cold wake run reads 18.6 dB. At that lower level Q already swings
0.21 V peak about 0.82 V (A' near 21) while the cascode's source X sits at 0.48 V; at -40 dBm the
swing is about three times larger, so Q reaches X and the cascode and M2 leave saturation. More
current in M5 (M7 at 16 fingers) made it worse, 13.7 dB at ss_cold, and was not kept (wake runs at
ss_cold outside CI). A larger diode at Q (MQD at 12 fingers, M7 at 17) lowered A' but cost gain and
noise: 16.4 dB small-signal gain and NF 4.85 dB at tt, 5.46 dB at ss_hot, and still 13.4 dB of tone
gain at ss_cold (signoff sim and a wake run at ss_cold); not kept. Not fixed in this cut.

## Bias

**VB5 above the supply.** A replica stack of one M5 finger over one M4 finger at the core's current
densities gave 1.69 V at tt and 1.79 V at ss_cold, above the 1.71 V supply, because of the body
effect on the upper device. Eight parallel stacks at 5 uA a finger give 1.39 V at tt and 1.48 V at
ss_cold (bias-block runs outside CI).

**Slow G5 after the clamp.** Without a bypass across R5, C5 charged through 20 kohm after the clamp
opened and the gain stayed 0.6 to 0.9 dB low at ss for about 0.7 us (bias-block runs outside CI). R5
now has a transmission-gate bypass driven by CLP and CLPB.

## Benches

**Source noise at 290 K through `dtemp`.** An expression `dtemp={16.85-temper}` on the port resistor
made it noiseless in ngspice 45 (the output noise read 0). The port resistor is now noiseless and the
noise script adds 4kT0Rs from the gain that the input-referred and output densities imply.

**Wake margin read on Q.** Reading the settling of the tone on Q, which no clamp holds, gave a margin
of -0.02 ns: while CLAMP is high the R5 bypass ties G5 to VB5, so C5 loads Q and the tone at Q steps
when the clamp opens. The margin is now read at OUT on whole tone periods from READY.
