# Design failures

Each entry gives what failed, its cause and the fix. Figures named "sizing sweep" come from runs of
the core and coupling network at tt with ideal bias voltages in place of jw_bias, made while sizing
and not kept; the others name their bench.

## Core

**Noise figure of 7 to 8 dB in the first sizing.** M2 and M3 shared 1.4 mA (gm2 13 mS), because the
pMOS Q load of L = 0.5 um was biased 0.8 V below VDD, close to its threshold of about 1 V. M2 made
48 % of the output noise (sizing sweep). Fixed by sizing the Q load for 6 mA at a VSG of 1.4 V, with
M2 at 67 unit fingers (gm2 near 50 mS).

**The second pair as a strong M4 with a weak follower raised the noise figure.** M4 carries signal
from S2 around Q, but its own channel noise is not cancelled, and it is compared with the signal at
S2 rather than with the amplified signal at Q. With M4 at 22 mS and the follower at 3 mS, M4 made
36 to 48 % of the output noise and the noise figure rose to 6 to 7 dB (sizing sweep). The follower is
now the strong member (gm5 near 9 mS), M4 is sized only for the fall of M2's share, and M7 feeds OUTI
so that M4 still carries more current than M5.

**High gain at Q.** With the pMOS source alone, A' = vQ/vS2 reached 36 to 42. The Miller capacitance
of M2 at S2 then loaded the input (S11 of -11 dB at 1 GHz) and the fall of M2's share was below 1 dB.
A small diode-connected nMOS (MQD) at Q lowers A' to about 30 (sizing sweep).

**Noise figure rising towards 1 GHz.** The Q node carries the drains of M2, M3 and the 475 um pMOS
load, about 1.2 pF against 270 ohm, a pole near 500 MHz. Above it the path through the follower
loses gain while M4's noise does not fall, so the worst point moved from 100 MHz to 1 GHz (sizing
sweep).

## Benches

**Source noise at 290 K through `dtemp`.** An expression `dtemp={16.85-temper}` on the port resistor
made it noiseless in ngspice 45 (the output noise read 0). The port resistor is now noiseless and the
noise script adds 4kT0Rs from the gain that the input-referred and output densities imply.
