# jacana-wake datasheet

jacana-wake is a low-noise amplifier macro for a duty-cycled sub-GHz receiver on sky130A. It covers
100 MHz to 1 GHz with no inductor on chip and drives a passive-mixer input directly. The input is a
common-gate device M1 with its load RD1, which sets the 50 ohm match. M2 and the pMOS MQ from the
input and M3 from M1's drain cancel M1's channel noise; MQ is the current source of the M2 and M3
stack, so its current does double duty. A second pair (M4 and the pMOS M7 from the input, M5 as a follower
from Q) lowers the noise of M2. A constant-gm bias keeps the match over process and temperature, and a clamp
holds OUT while the amplifier wakes. The small sequencer jw_seq, on the receiver's digital supply,
turns the bias on, holds the clamp for a counted time and raises READY when the gain has settled.
You place the macro beside the mixer, put a 1.3 uH shunt inductor from IN to ground on the board and
run the sequencer from a 32 MHz clock.

```
 board                 jacana_wake (SPICE above xschem leaf cells; jw_core drawn)          mixer
 50 ohm --+-- IN --+----------------> M1 (CG, gate VB1) -- P -- RD1 -- VDD
          |        |                                       |
 Ls 1.3 uH|       C_S                                     C_T
 to VSS   |        |                                       |
          |        S2 --+-- RF --+                        S3 (DC from S2 through R_T)
          |        |    |        |                         |
          |        |    |        Q <-- MC (cascode, gate VBC) <-- X <-- M2 (gate S2) + M3 (gate S3)
          |        |    |        Q <-- MQC (pMOS cascode, gate VBP) <-- Y <-- MQ (pMOS, gate GQ)
          |        +----|--C_Q-- GQ (DC from VBQ through R_Q)
          |        |    |        Q load: MQD (diode, gate QG on a third of Q's swing)
          |        |    |        +-- C5 -- G5 (DC from VB5 through R5)
          |        |    |                   |
          |        |    +-- M4 (CS, gate S2) -- OUTI -- M5 (follower, gate G5)
          |        |                            |   + M7 (pMOS, gate G7A: S2 through C7, DC from G7)
          |        |                          C_OUT -- OUT --+-- clamp nMOS ---- 500 ohm || 0.5 pF
 jw_bias: beta multiplier, start-up, power-down -> VB1, VBQ (cascoded MQ replica), VBP, VB5, VBC
          (RC filtered, bypassed while CLAMP); servo holding OUTI at an M5 replica's source -> G7
 jw_couple: RF, R_T, R5, R_Q and R_QG bypassed while CLAMP is high, so the operating point settles
          in the clamp
 jw_ctl: buffers for BIAS_EN, CLAMP and GAIN_LO, both polarities, and the wake pulse WK that empties C_Q
 jw_step (GAIN_LO high): M3 off X through SA with its replica M3R on X, a feedback path beside RF,
          a divider at G5 and a 65 ohm shunt at OUT; no switch closes a DC path
 jw_seq (sky130_fd_sc_hd, SoC supply): CLK 32 MHz, RST_N, EN, CNT[3:0] -> BIAS_EN, CLAMP, READY
```

## Pins

The macro (`spice/jacana_wake.spice`, subcircuit `jacana_wake`):

| pin | direction | domain | function |
|---|---|---|---|
| VDD | supply | analog, 1.71 to 1.89 V | supply of the amplifier, bias, clamp and buffers |
| VSS | supply | analog ground | ground and substrate tie |
| IN | input | RF | 50 ohm input. The external 1.3 uH shunt to VSS is part of the match and holds IN at 0 V DC. |
| OUT | output | RF | AC-coupled output into the mixer's 500 ohm in parallel with 0.5 pF, at 0 V DC through that load |
| BIAS_EN | input | VDD levels | 1 turns the bias on, 0 powers the macro down |
| CLAMP | input | VDD levels | 1 holds OUT at VSS and bypasses the bias-line filters and the RF, R_T and R5 resistors |
| GAIN_LO | input | VDD levels | 0 high gain, 1 low gain (about 12 dB less at 500 MHz); set by the AGC at any time, with no clamp and no sequencer step |

The sequencer (`rtl/jw_seq.sv`, module `jw_seq`, synthesised on sky130_fd_sc_hd):

| pin | direction | domain | function |
|---|---|---|---|
| CLK | input | 32 MHz clock | sequencer clock. It must run from EN rising until READY and may stop in Off. |
| RST_N | input | asynchronous | low clears the sequencer to Off at once, with no clock edge |
| EN | input | asynchronous, synchronised inside | high starts a wake, low powers down at once with no clock edge |
| CNT[3:0] | input | static while Off | clamp hold in CLK cycles, sampled once when BIAS_EN rises. Counts below 7 are raised to 7. |
| BIAS_EN | output | CLK | connects to the macro's BIAS_EN |
| CLAMP | output | CLK | connects to the macro's CLAMP |
| READY | output | CLK | high when the amplifier's gain has settled |
| supply | supply | digital | the SoC's 1.8 V standard-cell supply, separate from the macro's VDD |

In Off the sequencer drives BIAS_EN 0, CLAMP 1 and READY 0. The benches drive the macro's BIAS_EN
and CLAMP from jw_seq through 1 kohm with 150 ps edges, as a standard cell does.

## Operating conditions

| condition | value |
|---|---|
| supply VDD | 1.71 to 1.89 V |
| temperature | -40 to 85 C |
| band | 100 MHz to 1 GHz |
| source | 50 ohm port |
| input shunt | 1.3 uH from IN to VSS, Q of 30 at 500 MHz (modelled as 122.5 kohm in parallel), off chip |
| load | passive-mixer input, 500 ohm in parallel with 0.5 pF from OUT to VSS |
| sequencer clock | 32 MHz (31.25 ns) |
| test tone | 500 MHz at -40 dBm available from the port (6.325 mV peak open circuit) for the wake and gain-after-wake rows |

Every figure below is held at five corners:

| corner | process | VDD | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | typical |
| ss_cold | ss | 1.71 V | -40 C | high |
| ss_hot | ss | 1.71 V | 85 C | high |
| ff_cold | ff | 1.89 V | -40 C | low |
| ff_hot | ff | 1.89 V | 85 C | low |

The crossings of these corners (for example ff at 85 C and 1.71 V) were run once outside CI and are
described in `crossings.md`.

## Waking the macro

You wake the macro by raising EN with CLK running. The sequence is as follows:

1. EN rises. It passes a two-flop synchroniser, so BIAS_EN rises on the second CLK edge after EN, up
   to 62.5 ns later.
2. BIAS_EN starts the bias while CLAMP stays high. OUT is held at VSS, C_OUT charges through the
   clamp, and the bias lines and the coupling network's slow nodes settle through their bypass
   switches.
3. CLAMP is held for max(CNT, 7) cycles of the 32 MHz clock. CNT is sampled once, on the edge where
   BIAS_EN rises.
4. CLAMP falls and READY rises in the same cycle.

From EN to READY therefore takes up to 62.5 ns plus max(CNT, 7) x 31.25 ns. For every CNT from 0 to 7
READY rises 281.4 ns after EN and the wake (READY high and the tone within 1 dB) reads 283.4 ns. At
CNT = 10 it reads 375 to 377 ns. CNT 14 and 15 exceed the 500 ns of the specification from the
sequencer alone, so you should use CNT 13 or less.

The floor of 7 cycles is what READY relies on. The shortest clamp hold after which the gain settles
is 5 cycles at ss_cold and ss_hot, so the floor leaves two cycles, and no CNT can open the clamp early.
When READY is high, a 500 MHz tone at OUT is within 1 dB of its final amplitude from the second tone
period (2 ns) after READY. This holds at every corner at CNT = 0 and CNT = 10 (rows ready_margin_cnt0
and ready_margin below), and at the five crossings at CNT = 0.

To power the macro down you take EN low (or RST_N low). The sequencer clears to Off asynchronously,
BIAS_EN falls and CLAMP rises with no clock edge, and you may then stop CLK. The macro draws its sleep
current until the next wake, and the next wake follows the same sequence from step 1.

## Results

Every analog row simulates jw_core extracted from its layout (capacitance only, with the labelled
gate-resistance and rail estimates), with the other leaves (jw_bias, jw_couple, jw_clamp, jw_ctl) as
schematics with their labelled wire and bottom-plate estimates. signoff prints such rows as "met on
the schematic" because those leaves are schematics; the Netlist column says what was simulated. The
noise figure, the share falls and the model's noise reference come from ngspice's .noise analysis.
The table is signoff's own (`build/signoff/jacana_wake/spec/table.md`) from `.ci/run` on a clean
clone of 826cb49, 2026-12-24 (1101 s and 111.7 CPU minutes for the whole of CI on 8 cores,
`SIGNOFF OPEN` with only the pending row open); the rows whose limit
names no specification figure are the project's own.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| noise figure at OUT, worst from 100 MHz to 1 GHz, source at 290 K, from .noise | at most 4.5 | 4.1005 | dB | ss_hot | 3.0345 | 4.1005 | met on the schematic | jw_core extracted, other leaves schematic |
| noise figure under mismatch (cancellation ratio of the M2 and M3 fingers), from .noise | at most 4.5 | 3.5818 | dB | tt sample 20 | 3.1734 | 3.5818 | met on the schematic | jw_core extracted, other leaves schematic |
| voltage gain from the IN pin to the 500 ohm \|\| 0.5 pF mixer load, least from 100 MHz to 1 GHz | at least 14 | 17.494 | dB | ss_cold | 17.494 | 19.534 | met on the schematic | jw_core extracted, other leaves schematic |
| input reflection at IN (50 ohm, external 1.3 uH shunt in place), worst from 100 MHz to 1 GHz | at most -8 | -9.7033 | dB | ff_hot | -11.659 | -9.7033 | met on the schematic | jw_core extracted, other leaves schematic |
| supply power with the amplifier on and settled, from a transient | at most 22 | 16.461 | mW | tt | 16.461 | 16.461 | met on the schematic | jw_core extracted, other leaves schematic |
| M1's share of the noise integrated over 100 MHz to 1 GHz, at P (no cancellation) over its share at OUT, from .noise: a null | at least 6 | 15.813 | dB | ff_cold | 15.813 | 19.876 | met on the schematic | jw_core extracted, other leaves schematic |
| the same drop of M1's share under mismatch of the M2 and M3 fingers | at least 6 | 18.546 | dB | tt sample 20 | 18.546 | 20.548 | met on the schematic | jw_core extracted, other leaves schematic |
| M2's share of the noise integrated over 100 MHz to 1 GHz, at Q (before the second pair) over its share at OUT, from .noise: the second pair's fall | at least 2 | 2.9934 | dB | ss_hot | 2.9934 | 4.5759 | met on the schematic | jw_core extracted, other leaves schematic |
| supply current with BIAS_EN low, from a transient | at most 5 | 0.35662 | uA | ff_hot | 0.35662 | 0.35662 | met on the schematic | jw_core extracted, other leaves schematic |
| bias reference current 10 us after a 100 us supply ramp with BIAS_EN following the supply (a dead bias reads near 0) | at least 10 | 23.942 | uA | ss_cold | 23.942 | 62.258 | met on the schematic | jw_core extracted, other leaves schematic |
| bias reference current 1 us after BIAS_EN rises on a steady supply, after 20 us of power-down (a dead bias reads near 0) | at least 10 | 23.942 | uA | ss_cold | 23.942 | 62.258 | met on the schematic | jw_core extracted, other leaves schematic |
| start-up branch current once the bias runs, worst of the ramp and the enable case: the start-up turns itself off | at least 0, at most 1 | 0.22947 | uA | ss_cold | 0.22947 | 0.44108 | met on the schematic | jw_core extracted, other leaves schematic |
| from EN rising at the sequencer until READY is high and a 500 MHz tone at OUT stays within 1 dB of its final amplitude, whole circuit with the sequencer | at most 500 | 377.14 | ns | tt | 377.14 | 377.14 | met on the schematic | jw_core extracted, other leaves schematic |
| failed checks of the sequencer's self-checking bench | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | logic (Verilator, Icarus); the model's parameters from jw_core extracted, other leaves schematic |
| sequencer outputs unknown after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | logic (Icarus) |
| worst setup slack of the routed sequencer, sky130_fd_sc_hd, slow and fast corners, 5% derate | at least 0 | 28.154 | ns | tt | 28.154 | 28.154 | met | routed jw_seq, sky130_fd_sc_hd |
| worst hold slack of the routed sequencer, slow and fast corners, 5% derate | at least 0 | 0.2152 | ns | tt | 0.2152 | 0.2152 | met | routed jw_seq, sky130_fd_sc_hd |
| routing DRC and antenna violations of the routed sequencer | at most 0 | 0 |  | tt | 0 | 0 | met | routed jw_seq, sky130_fd_sc_hd |
| real-number model's gain at 500 MHz against the transistors, parameters from the same run | at most 1 | 0.0075 | dB | tt | 0.0075 | 0.0075 | met on the schematic | model, parameters from jw_core extracted, other leaves schematic |
| whole circuit with the sequencer: transient gain of a 500 MHz tone from IN to OUT after wake | at least 14 | 20.545 | dB | tt | 20.545 | 20.545 | met on the schematic | jw_core extracted, other leaves schematic |
| the same at every corner | at least 14 | 19.381 | dB | ff_hot | 19.381 | 20.876 | met on the schematic | jw_core extracted, other leaves schematic |
| Edwards-Sinsky mu, least from 10 MHz to 10 GHz, IN (with the 1.3 uH shunt) and OUT as 50 ohm ports: unconditionally stable | at least 1 | 1.0039 |  | ff_cold | 1.0039 | 1.0079 | met on the schematic | jw_core extracted, other leaves schematic |
| peak-to-peak at OUTI, Q and G5 over 1.8 to 2 us after a current kick into Q and into G5 with no input, worst of the clamped and the on state: no sustained ringing | at most 1 | 0.51455 | mV | ss_hot | 0.36919 | 0.51455 | met on the schematic | jw_core extracted, other leaves schematic |
| IIP3 on the model, tones at 500 and 510 MHz | at least -10 | -8.8968 | dBm | tt | -8.8968 | -8.8968 | met on the schematic (stretch) | model, parameters from jw_core extracted, other leaves schematic |
| noise figure at typical, worst from 100 MHz to 1 GHz, from .noise | at most 3.5 | 3.2926 | dB | tt | 3.2926 | 3.2926 | met on the schematic (stretch) | jw_core extracted, other leaves schematic |
| READY against the settling of the 500 MHz tone at OUT, CNT = 10, on whole tone periods: 0 or more when the tone is within 1 dB of its final amplitude from the second period after READY, so READY never comes before the gain has settled | at least 0 | 0 | ns | tt | 0 | 0 | met on the schematic | jw_core extracted, other leaves schematic |
| READY against the settling of the 500 MHz tone at OUT at the shortest count, CNT = 0, where the sequencer's floor sets the clamp hold, on whole tone periods: 0 or more when READY never comes before the gain has settled | at least 0 | 0 | ns | tt | 0 | 0 | met on the schematic | jw_core extracted, other leaves schematic |
| current through the bias's clamp speed-up switches with the amplifier on and the clamp released: the speed-up branches of VBQ, VB5 and the servo's tail are off in operation | at least 0, at most 1 | 9.5e-10 | uA | ss_cold | 9.5e-10 | 0.14281 | met on the schematic | jw_core extracted, other leaves schematic |
| supply current with BIAS_EN low, from a transient, with MQ and MQC both off in power-down: the project's budget inside the locked 5 uA | at most 1 | 0.35662 | uA | ff_hot | 0.35662 | 0.35662 | met on the schematic | jw_core extracted, other leaves schematic |
| input P1dB of a 500 MHz tone available from the 50 ohm port: at least 6 dB above the -40 dBm tone of the wake and function rows, so that their gain is small-signal | at least -34 | -23.349 | dBm | ss_cold | -23.349 | -19.246 | met on the schematic | jw_core extracted, other leaves schematic |
| settled input P1dB of a 500 MHz tone available from the 50 ohm port, the margin kept before the gain step: at least -20 dBm at every corner | at least -20 | -23.349 | dBm | ss_cold | -23.349 | -19.246 | missed on the schematic | jw_core extracted, other leaves schematic |
| the model's settle time, the shortest hold from BIAS_EN to the fall of CLAMP that gives settled gain, from a CNT sweep on the transistors: within the sequencer's floor of 7 cycles | at most 218.75 | 218.75 | ns | tt | 218.75 | 218.75 | met on the schematic | model, parameters from jw_core extracted, other leaves schematic |
| the model's output noise at 500 MHz, its input noise defined at the IN pin and the port at 290 K, against .noise's, either way round | at most 0.5 | 0.0017 | dB | tt | 0.0017 | 0.0017 | met on the schematic | model, parameters from jw_core extracted, other leaves schematic |
| the model's wake at CNT = 0 through the sequencer against the transistors' (READY or the settled tone, the later), either way round: within one period of the 500 MHz tone | at most 2 | 0.445 | ns | tt | 0.445 | 0.445 | met on the schematic | model, parameters from jw_core extracted, other leaves schematic |
| transistor wake runs of the CNT sweep where the model, given the same BIAS_EN and CLAMP edges, disagrees: an unsettled tone at READY not flagged as an early release, a settled one flagged, or the model's gain more than one tone period before the transistors' settled tone | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | model, parameters from jw_core extracted, other leaves schematic |
| IIP3 of the transistors, two equal tones at 500 and 510 MHz available from the 50 ohm port, read where IM3 rises 2 dB per dB against the tones | at least -18 | -14.329 | dBm | ss_cold | -14.329 | -8.3788 | met on the schematic | jw_core extracted, other leaves schematic |
| the specification's stretch IIP3 on the transistors, tones at 500 and 510 MHz | at least -10 | -8.9343 | dBm | tt | -8.9343 | -8.9343 | met on the schematic (stretch) | jw_core extracted, other leaves schematic |
| the model's IIP3 against the transistors' at -40 dBm a tone, a level above the two that give the model its a3, either way round | at most 1 | 0.1065 | dB | tt | 0.1065 | 0.1065 | met on the schematic | model, parameters from jw_core extracted, other leaves schematic |
| the model's input P1dB at 500 MHz against the transistors' settled one, either way round | at most 1 | 0.1868 | dB | tt | 0.1868 | 0.1868 | met on the schematic | model, parameters from jw_core extracted, other leaves schematic |
| input reflection behind the kit's minimum-ESD analog pad (one diode pair and the pad metal at IN, 50 ohm, 1.3 uH shunt), worst from 100 MHz to 1 GHz | at most -8 | -8.1617 | dB | ff_hot | -9.5205 | -8.1617 | met on the schematic | jw_core extracted, other leaves schematic |
| Edwards-Sinsky mu behind the minimum-ESD pad, least from 10 MHz to 10 GHz, IN (with the pad and the shunt) and OUT as 50 ohm ports | at least 1 | 1.0039 |  | ff_cold | 1.0039 | 1.0079 | met on the schematic | jw_core extracted, other leaves schematic |

### Every corner

The same run, from each bench's log:

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| noise figure, worst 100 MHz to 1 GHz (dB) | 3.29 | 3.03 | 4.10 | 3.36 | 3.92 |
| noise figure at 100 MHz (dB) | 3.29 | 2.79 | 3.48 | 3.36 | 3.92 |
| the same with every device's 1/f part left out (dB) | 2.59 | 2.10 | 2.91 | 2.30 | 3.16 |
| gain, least (dB) | 18.56 | 17.49 | 17.56 | 19.53 | 18.06 |
| S11, worst (dB) | -11.32 | -11.45 | -11.66 | -10.38 | -9.70 |
| S11 behind the minimum-ESD pad (dB) | -9.38 | -9.38 | -9.52 | -8.95 | -8.16 |
| S11 behind the five-pair ESD pad (dB) | -7.25 | -7.08 | -7.13 | -7.30 | -6.45 |
| noise figure behind the minimum-ESD pad (dB) | 3.31 | 3.11 | 4.18 | 3.37 | 3.93 |
| noise figure behind the five-pair ESD pad (dB) | 3.53 | 3.34 | 4.47 | 3.39 | 3.94 |
| mu behind the minimum-ESD pad | 1.0056 | 1.0076 | 1.0079 | 1.0039 | 1.0039 |
| M1's share fall (dB) | 19.88 | 18.19 | 16.68 | 15.81 | 17.93 |
| M2's share fall (dB) | 3.49 | 3.08 | 2.99 | 3.85 | 4.58 |
| active power (mW) | 16.46 | 9.41 | 14.67 | 17.32 | 27.42 |
| sleep current (uA) | 0.0019 | 0.0004 | 0.0087 | 0.0006 | 0.357 |
| IIP3 of the transistors, tones at 500 and 510 MHz (dBm) | -8.93 | -14.33 | -9.65 | -9.39 | -8.38 |
| IM3 slope against the tones (dB/dB) | 2.04 | 1.99 | 2.14 | 2.01 | 2.27 |
| input P1dB at 500 MHz, settled (dBm) | -20.20 | -23.35 | -22.21 | -19.25 | -20.07 |
| tone gain after wake (dB) | 20.55 | 20.19 | 20.41 | 20.88 | 19.38 |
| mu, least | 1.0056 | 1.0076 | 1.0079 | 1.0039 | 1.0039 |
| kick, peak-to-peak (mV) | 0.473 | 0.496 | 0.515 | 0.369 | 0.405 |
| READY margin at CNT = 0 (ns) | 0 | 0 | 0 | 0 | 0 |
| Iref after the supply ramp (uA) | 39.8 | 23.9 | 38.5 | 37.5 | 62.3 |


IM3 has a1's sign (the gain expands) at every corner but ff_hot, where it compresses; between -50 and
-45 dBm a tone it rises 1.99 to 2.27 dB per dB against the tones (at ss_hot IIP3 is read from -45 and
-40 dBm). The input P1dB is read over ten tone periods after 380 ns (130 ns for the three lowest
levels), when the slow DC paths that even-order products drive have settled to within 0.1 dB of gain
at ss_cold. The input P1dB misses the project's -20 dBm at four corners; it is listed in
`signoff/pending`.

### Behind the kit's analog pads

The pad is the chip's, so the benches place it on the board side of IN (`jw_pad` in
`bench/board.spice`, with `jw_pad_minesd` and `jw_pad_esd` for your own decks): the kit's ESD diodes with their area and perimeter, and the pad metal's
capacitance extracted from the kit's pad layout, 416 fF for the minimum-ESD pad and 850 fF for the
five-pair ESD pad. The table above gives S11, mu and the noise figure behind each. Use the
minimum-ESD pad: behind it S11 is at most -8.16 dB (ff_hot) and the noise figure at most 4.18 dB
(ss_hot). Behind the five-pair pad S11 reaches -6.45 dB at ff_hot, so the match does not hold there.
At ff_hot the match keeps -8 dB with the minimum-ESD pad's 0.51 pF at IN (diodes and metal) and
0.16 dB to spare; the capacitance that the match tolerates at each corner, in both modes, is in
"Gain-step mode".

### Noise at 100 MHz

The flicker noise of the core's devices costs 0.7 dB of noise figure at 100 MHz at tt (3.29 dB, and
2.59 dB with every device's 1/f part left out) and 0.6 to 1.1 dB at the other corners. Above about
4 MHz of flicker corner at tt the output noise is white (noise plot below).

## Gain-step mode

GAIN_LO high lowers the gain at 500 MHz by 10.8 to 12.9 dB over the corners and raises the input
P1dB by about 13 dB, with the input still matched. You set it from the AGC at any time while the
macro is on; it needs no clamp and no sequencer step, and it may be held high through a wake and in
power-down. In low gain M3 leaves the signal path and a replica takes its current, a feedback path
beside RF keeps the input's real part, G5 follows OUTI down and a 65 ohm shunt at OUT sets the rest
(`jw_step.md`). No switch closes a DC path, so the operating point moves by at most 1.4 mV between
the modes (2.8 mV under mismatch, 20 samples at tt), and a tone at OUT is within 1 dB of its new
amplitude in the first whole period after either edge.

Both modes at every corner, jw_core extracted and the other leaves as schematics, from the CI run on
1bda94b (the benches' logs; the noise figures come from `.noise`):

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | bench |
|---|---|---|---|---|---|---|
| gain at 500 MHz, high / low (dB) | 20.27 / 8.00 | 19.93 / 7.14 | 20.08 / 7.79 | 20.65 / 7.79 | 19.10 / 8.31 | ac |
| gain step at 500 MHz (dB) | 12.27 | 12.79 | 12.29 | 12.86 | 10.79 | ac, row gain_step |
| gain, least in the band, high / low (dB) | 18.01 / 6.35 | 16.86 / 6.03 | 16.86 / 6.72 | 19.09 / 4.86 | 17.58 / 5.34 | ac |
| S11 worst, high / low (dB) | -11.29 / -11.99 | -11.21 / -11.69 | -11.39 / -11.76 | -10.52 / -10.64 | -9.73 / -10.77 | ac, rows s11, s11_lo |
| S11 behind the minimum-ESD pad, high / low (dB) | -9.34 / -9.93 | -9.20 / -9.56 | -9.31 / -9.60 | -9.05 / -9.25 | -8.17 / -9.07 | pad, rows s11_pad, s11_pad_lo |
| S11 behind the five-pair ESD pad, high / low (dB) | -7.20 / -7.66 | -6.95 / -7.22 | -6.97 / -7.20 | -7.35 / -7.59 | -6.44 / -7.19 | pad, printed |
| capacitance at IN the match tolerates, high / low (fF) | 948 / 1137 | 892 / 1001 | 931 / 1020 | 905 / 1008 | 554 / 879 | pad, printed |
| noise figure worst, high / low (dB) | 3.42 / 7.67 | 3.23 / 6.82 | 4.37 / 8.04 | 3.45 / 8.53 | 4.03 / 7.90 | noise, noise_lo (.noise) |
| low-gain noise figure less the step (dB) | -4.61 | -5.97 | -4.25 | -4.33 | -2.89 | noise_lo, row nf_lo (.noise) |
| noise figure behind the minimum-ESD pad, high / low (dB) | 3.48 / 7.67 | 3.30 / 6.82 | 4.45 / 8.19 | 3.46 / 8.53 | 4.04 / 7.91 | pad (.noise) |
| noise figure behind the five-pair ESD pad, high / low (dB) | 3.69 / 7.68 | 3.52 / 6.87 | 4.72 / 8.50 | 3.48 / 8.54 | 4.06 / 7.91 | pad (.noise) |
| input P1dB, settled, high / low (dBm) | -20.00 / -8.22 | -23.17 / -6.55 | -22.14 / -8.90 | -18.79 / -8.37 | -20.17 / -9.92 | compression, compression_lo |
| two-tone IIP3, high / low (dBm) | -8.06 / 2.55 | -13.75 / 1.42 | -9.57 / 2.30 | -8.67 / 3.70 | -8.92 / 0.94 | twotone, twotone_lo |
| settling after GAIN_LO rises / falls (ns) | 1.92 / 1.92 | 1.92 / 1.92 | 1.92 / 1.92 | 1.92 / 1.92 | 1.92 / 1.92 | gain_edge |
| supply power, high / low (mW) | 16.47 / 16.46 | 9.42 / 9.41 | 14.68 / 14.67 | 17.33 / 17.31 | 27.45 / 27.42 | supply |
| mu behind the minimum-ESD pad, high / low | 1.0056 / 1.3916 | 1.0076 / 1.3669 | 1.0079 / 1.3256 | 1.0039 / 1.4961 | 1.0039 / 1.4114 | pad |
| largest DC move between the modes (mV) | 0.86 | 0.46 | 0.80 | 0.84 | 1.42 | ac, row gain_step_dc |

The figures are against the mode's rows: step 10 to 14 dB, S11 at most -8 dB in low gain without and
with the minimum-ESD pad, the low-gain noise figure less the step at most 4.5 dB, the low-gain P1dB
at least -18 dBm, the settling at most 100 ns, power in low gain no higher than in high gain at tt
(0.08 % lower), and the low-gain IIP3's stretch bar of 0 dBm, met at every corner. The settling reads
1.92 ns, the first whole period after the edge, which is the bench's resolution. A -22 dBm tone
across the high-to-low edge, near the high-gain P1dB, also settled in one period at ss_cold and
ss_hot (a copy of the gain_edge deck, schematic). With GAIN_LO held high the wake at CNT = 0 takes
283.4 ns and READY keeps its margin at ss_cold and ss_hot, and the sleep current is 0.46 uA at
ff_hot. mu in low gain is at least 1.33 behind the minimum-ESD pad at every corner and 1.33 without a
pad at ss_hot; the kick in low gain reads 0.45 mV at ss_hot and 0.41 mV at ff_cold.

Behind the five-pair ESD pad S11 misses -8 dB in both modes (-6.44 dB at ff_hot in high gain), so use
the minimum-ESD pad. The capacitance row gives the largest capacitance at IN, with no pad, for which
S11 stays at -8 dB or below over the band; the minimum-ESD pad adds about 0.51 pF, so at ff_hot in
high gain it leaves about 40 fF for your own routing.

The operating points of both modes (ac bench, same run):

| node | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| P high / low (V) | 1.0713 / 1.0714 | 1.2069 / 1.2069 | 0.9611 / 0.9612 | 1.1668 / 1.1669 | 0.9183 / 0.9183 |
| S2 high / low (V) | 0.8025 / 0.8023 | 0.8215 / 0.8214 | 0.8007 / 0.8005 | 0.8058 / 0.8056 | 0.8063 / 0.8059 |
| S3 high / low (V) | 0.8025 / 0.8023 | 0.8215 / 0.8214 | 0.8007 / 0.8005 | 0.8058 / 0.8056 | 0.8063 / 0.8059 |
| Q high / low (V) | 0.8025 / 0.8023 | 0.8215 / 0.8214 | 0.8007 / 0.8005 | 0.8058 / 0.8056 | 0.8063 / 0.8059 |
| G5 high / low (V) | 1.3879 / 1.3879 | 1.4819 / 1.4819 | 1.3383 / 1.3383 | 1.4518 / 1.4518 | 1.3233 / 1.3233 |
| OUTI high / low (V) | 0.4437 / 0.4437 | 0.5309 / 0.5309 | 0.3958 / 0.3958 | 0.5080 / 0.5080 | 0.3606 / 0.3607 |
| G7 high / low (V) | 0.4217 / 0.4226 | 0.3106 / 0.3110 | 0.3942 / 0.3950 | 0.4569 / 0.4578 | 0.4962 / 0.4976 |

### When to switch

Low gain raises both the noise floor and IIP3, so above some input level it gives the better ratio
of signal to noise and third-order distortion. `scripts/agc_point.py` finds that level at each corner
from the run's `values.csv`: for one of two equal tones at level P, the noise floor is
kT B + NF of the mode and the distortion ratio 2 (IIP3 - P), and the level is where the two modes'
combined ratios are equal. In 1 MHz of bandwidth (CI run on 1bda94b):

| corner | NF high / low (dB) | IIP3 high / low (dBm) | P1dB high / low (dBm) | switch at (dBm) | SNDR there (1 MHz, dB) |
|---|---|---|---|---|---|
| tt | 3.42 / 7.67 | -8.06 / 2.55 | -20.00 / -8.22 | -41.5 | 64.8 |
| ss_cold | 3.23 / 6.82 | -13.75 / 1.42 | -23.17 / -6.55 | -45.7 | 61.4 |
| ss_hot | 4.37 / 8.04 | -9.57 / 2.30 | -22.14 / -8.90 | -42.5 | 63.4 |
| ff_cold | 3.45 / 8.53 | -8.67 / 3.70 | -18.79 / -8.37 | -41.5 | 64.0 |
| ff_hot | 4.03 / 7.90 | -8.92 / 0.94 | -20.17 / -9.92 | -42.1 | 64.0 |

Switch to low gain from about -42 dBm (-46 dBm at ss_cold), well below the high-gain P1dB, and back
to high gain a few dB lower to give the AGC hysteresis. In a narrower channel the level moves down by
a third of the bandwidth ratio in dB (200 kHz: -43.8 dBm at tt).

## Power and sleep current

Active power follows Iref, which the constant-gm loop sets about in proportion to T / R_B, so it is
given at every corner and crossing. The core's stack of MQ, MQC, M2, M3 and MQD carries one current,
and M4 runs at M2's density, so every core current follows the MQ replica.

| corner | active power (mW) | sleep current (uA) |
|---|---|---|
| tt | 16.46 | 0.0019 |
| ss_cold | 9.41 | 0.0004 |
| ss_hot | 14.67 | 0.0087 |
| ff_cold | 17.32 | 0.0006 |
| ff_hot | 27.42 | 0.357 |

The five corners come from the supply bench of the CI run above. In power-down VBQ and MQ's gate GQ
sit at VDD, so MQ and its cascode MQC are both off; most of what remains at ff_hot is the leakage of
the control buffers in jw_ctl. The crossings of the corners (`doc/crossings.md`, on 69f4324) were
run before this change and not again: there the active power read 12.79 mW (ss_cold_rlow) to
20.34 mW (ff_hot_lowv), which the margins work did not change, and the sleep current up to 2.80 uA
(ff_hot_lowv), which it did.

The sequencer's Off leakage is read from the routed netlist's power report with EN low, CLK stopped
low and every register cleared, on its own digital supply:

| corner of the Liberty files | Off leakage |
|---|---|
| ss, -40 C, 1.60 V (slow) | 0.031 nA |
| ff, 100 C, 1.95 V (fast) | 345 nA |

These come from the flow bench of CI on cd59682. The fast figure is
pessimistic, because the kit has no ff file at 85 C and 1.89 V, and leakage rises with both. In the
worst case the macro and its sequencer together draw about 0.7 uA in sleep, on two supplies.

## Area

The drawn core jw_core measures 85.53 x 30.3 um (2592 um2). The rest of the macro is not drawn, so its
area is an estimate, made for the core before current reuse:

| part | basis | area (um2) |
|---|---|---|
| jw_core | drawn | 2592 |
| MIM capacitors (jw_couple and jw_bias) | 26425 um2 of plate, times 1.2 | 31710 |
| transistors and resistors of jw_bias, jw_couple, jw_clamp and jw_ctl | 1522 um2 of footprint, times 3.7 | 5633 |
| total, without the routes between the leaves | | about 40 100 (0.040 mm2) |

The estimate was made from the leaf schematics `xschem/*.sch`. Each MIM's area is W x L x MF,
which sums to 26425 um2 (about 53 pF at 2.0 fF/um2), and the factor of 1.2 allows for the spacing of
the units and their plate contacts. Each transistor's footprint is its total width times (L +
0.29 um), the finger pitch of the drawn core, and each resistor's is its body width times its
length. The factor of 3.7 is the drawn core's own ratio of its area to the same footprint sum of its
schematic (2903 um2 against 792 um2), so it carries guard rings, wells, dummies and local wiring at the
density of the core. The MIM plates are assumed not to lie over any device. The MIMs added
by the margins work (C_S from 11 to 16 units, C7 and the wake pulse's 0.2 pF) add about 5500 um2 of
plate, about 6600 um2 at the same factor, which the total above leaves out.

The sequencer's die from the flow is 70 x 70 um, at 17 % utilisation of its core area.

## Real-number model

`rtl/jw_lna_rnm.sv` (module `jw_lna_rnm`) is a SystemVerilog real-number model of the macro for
chip-level simulation. It takes the voltage at the IN pin (`vin`) and the BIAS_EN and CLAMP levels, and
gives the voltage at OUT into the mixer load (`vout`), the supply current (`idd`), `gain_ok` (on,
released and settled) and `early` (CLAMP fell before the bias had settled). Once settled,
vout = u / (1 + (|u| / v_lim)^6)^(1/6) + noise, with u = a1 vin + a3 vin^3, and vout is 0 while
BIAS_EN is low, while CLAMP is high and for the release time after CLAMP falls. The soft limit adds
no cubic term, so a3 is the small-signal cubic of the transistors' two-tone IM3, sign included, and
v_lim sets the input P1dB of the transistors' settled one-tone sweep. Where a3 is compressive the
input is held at the amplitude where the cubic peaks, so the output never folds back. The gain is
flat with frequency at its 500 MHz value, and the noise is white. A CLAMP fall less
than the settle time after BIAS_EN sets `early`, prints a message and holds vout at 0 until the
early-release time after BIAS_EN, which the transistors show to be much longer than the settle time,
because the bias then settles through its filters. READY from jw_seq never rises while `early` is
set, for any CNT, because the floor of 7 cycles lies above the settle time.

The model reads its values from a parameter file (Verilog parameter PARAMS), one name and value a
line, which `scripts/model_bench.py` writes from transistor runs at the same corner. Two benches
write it: `model` takes the gain and linearity parameters from tone runs and `model_wake` the noise,
supply and timing parameters from .noise, supply and wake runs; each sets the parameters that its
own model runs do not use to 0. Its other
Verilog parameters are STEP_NS (sample step, 0.05 ns), NOISE (noise on or off) and SEED.

| parameter | meaning | taken from | value at tt |
|---|---|---|---|
| a1 | gain from IN to OUT at 500 MHz | ac bench | 10.70 V/V (20.591 dB) |
| a3 | small-signal third-order coefficient | twotone bench, IM3 below the tones at the two lowest levels that rise 2 dB per dB, with the sign from the products' phase | 1077 V/V^3 (a3 / a1 = 100.6 1/V^2, expansive) |
| v_lim_v | output level of the soft limit | compression bench, the limit whose model loses 1 dB at the transistors' settled input P1dB | 0.285 V (the transistors' settled P1dB -20.20 dBm) |
| vn_in_v_rthz | added noise density referred to the IN pin, port excluded | noise bench (.noise) at 500 MHz | 0.4251 nV/rtHz |
| i_on_a | supply current, on | supply bench | 9.145 mA |
| i_off_a | supply current, BIAS_EN low | supply bench | 0.0019 uA |
| t_settle_ns | shortest hold from BIAS_EN to the fall of CLAMP that gives settled gain, in whole clock cycles | wake runs with holds of 1, 2, 7 and 10 cycles | 218.75 ns |
| t_release_ns | from the fall of CLAMP until the tone is within 1 dB | the same wake runs | 2.0 ns |
| t_early_ns | from BIAS_EN until the tone is within 1 dB after an early release | the wake runs released early (the 1- and 2-cycle holds at tt) | 497.2 ns |

Every transistor run of the model benches has jw_core extracted and the other leaves as schematics.
The model benches at tt gave the following (CI on 826cb49):

| figure | model | transistors | difference |
|---|---|---|---|
| gain of a -40 dBm tone at 500 MHz | 20.598 dB | 20.590 dB (settled, lowest level of the compression bench) | 0.008 dB |
| IIP3 at -40 dBm a tone, tones at 500 and 510 MHz | -8.90 dBm | -9.00 dBm (twotone bench) | 0.107 dB |
| input P1dB at 500 MHz | -20.38 dBm | -20.20 dBm (compression bench, settled) | 0.187 dB |
| output noise at 500 MHz, port at 290 K | 6.671 nV/rtHz | 6.672 nV/rtHz (.noise) | 0.0017 dB |
| wake at CNT = 0 through jw_seq | 282.95 ns | 283.40 ns | 0.445 ns |
| settle time | 218.75 ns | | within the floor of 218.75 ns |
| release time | 2.0 ns | | |

The settle time now equals the sequencer's floor of 7 cycles: holds of 1 and 2 cycles leave the
gain unsettled at READY on this core, and no shorter hold was run. The sequencer's bench around the
model uses the model with a3 at 0 and no limit, because it drives a -40 dBm tone only; its transistor
runs are ac and the wake runs with a 2-cycle hold and at CNT = 0.

## Sequencer flow

jw_seq goes through the stock OpenROAD flow (ORFS) on sky130_fd_sc_hd with `make flow` (`flow/run.sh`
and `flow/config.mk`), and `make flow-bench` reads its reports. The clock is 31.25 ns. The flow times
a slow corner (ss, -40 C, 1.60 V) and a fast corner (ff, 100 C, 1.95 V), since the kit has no ss
Liberty file at 1.71 V, with a 5 % derate on every cell and net (`flow/jw_seq.sdc`). EN, RST_N and
CNT are bounded to one clock period and have no hold check, because they clear the registers
asynchronously or are read only while BIAS_EN is low.

| figure | value |
|---|---|
| worst setup slack, slow and fast | 28.15 ns |
| worst hold slack, slow and fast | 0.215 ns |
| routing DRC and antenna violations | 0 |
| die | 70 x 70 um, 17 % utilisation |

These come from the flow bench of CI on cd59682.

## Figures not met

**Input P1dB.** The settled input P1dB misses the project's -20 dBm at four corners: -23.35 dBm at
ss_cold, -22.21 at ss_hot, -20.20 at tt and -20.07 at ff_hot; ff_cold reads -19.25 dBm. The output
stage compresses first, because M5 cuts off at the trough of OUTI, and a stronger M5 costs the M2
share fall. Seven attempts are in `doc/failures.md`; the row stays in `signoff/pending`.

**Budgets of the margins work.** Power is 16.46 mW at tt and 27.42 mW at ff_hot against 16.2 and
27 mW. These are the project's plan, not rows; the specification's rows are met. Behind the kit's
five-pair ESD pad S11 reads -6.45 to -7.30 dB and the noise figure up to 4.47 dB (ss_hot), so only the
minimum-ESD pad keeps the match.

**Not measured.** The area of the whole macro (it is not drawn, see Area), the sequencer's leakage
at exactly 85 C and 1.89 V, the wake bench at the crossings, and every crossing since the margins
work. The plots below were made before the margins work and have not been made again.

## Plots

The gain and S11 plot and the noise-figure plot show both gain modes and were made again on 1bda94b
(`signoff sim bench/plots/plots.toml plot_ac` and `plot_noise`, then `scripts/plots.py draw`); each
names its run. The compression plot and the wake plot were not made again with the gain step, so
they show the core before the margins work and the compression plot has no low-gain curves yet;
`make plots` makes all four.

The curves below were made by `make plots` on b36152c, 8d407da and e00bf7e (all the circuit of 69f4324; each plot names its commit, and the wake plot's working tree differed from e00bf7e only in README and datasheet text), 2026-12-23, with jw_core
extracted and the other leaves as schematics.

![Gain and S11 at the five corners](plots/gain_s11.png)

Gain from IN to OUT and S11 from 100 MHz to 1 GHz at the five corners, with the limits of 14 dB and
-8 dB.

![Noise figure and output noise](plots/noise_figure.png)

Noise figure from .noise at tt and ss_hot from 10 kHz to 1 GHz, with the gain below the band and the
output noise split into its 1/f and white parts.

![Compression at 500 MHz](plots/compression.png)

Gain against available input power of a 500 MHz tone at the five corners, with each corner's P1dB
marked.

![Wake at tt](plots/wake.png)

A wake at tt with CNT = 10 and a -40 dBm tone, showing EN, BIAS_EN, CLAMP, READY and OUT, and the
tone settling at READY.

![jw_core as drawn](jw_core_layout.png)

The drawn core, with RD1 at the left, the interdigitated M2 and M3 row along the bottom, and the
interleaved MQ and MQC row with M7 at the top (`make layout-png`).

![jw_core schematic](jw_core_schematic.png)

The schematic of jw_core, the cell that the layout is checked against (`make schematic-png`,
from `xschem/jw_core.sch` of the current-reuse core).
