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
| supply impedance | VDD decoupled to VSS on chip beside the macro; the figures assume a supply of negligible impedance up to 10 GHz |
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

The macro holds little decoupling of its own. With VDD fed through 1 nH and 0.3 ohm and no
decoupling, mu falls to 0.986 at 4.7 GHz at ss_cold (IN with its shunt and OUT as 50 ohm ports, a
scratch copy of the stab bench on 711c6c8), so the macro is then no longer unconditionally stable.
Decouple VDD on chip beside the macro.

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
is 6 cycles at ss_cold and at most 4 at ss_hot (`make wake-sweep` on 513ae9e, `jw_seq.md`), so the
floor leaves one cycle at ss_cold, and no CNT can open the clamp early.
When READY is high, a 500 MHz tone at OUT is within 1 dB of its final amplitude from the second tone
period (2 ns) after READY. This holds at every corner at CNT = 0 and CNT = 10 (rows ready_margin_cnt0
and ready_margin below), and it held at the five crossings at CNT = 0 on an earlier circuit
(`crossings.md`).

To power the macro down you take EN low (or RST_N low). The sequencer clears to Off asynchronously,
BIAS_EN falls and CLAMP rises with no clock edge, and you may then stop CLK. The macro draws its sleep
current until the next wake, and the next wake follows the same sequence from step 1.

## Results

Every analog row simulates jw_core extracted from its layout (capacitance only, with the labelled
gate-resistance and rail estimates), with the other leaves (jw_bias, jw_couple, jw_clamp, jw_ctl,
jw_step) as schematics with their labelled wire and bottom-plate estimates. signoff prints such rows
as "met on the schematic" because those leaves are schematics; the Netlist column says what was
simulated. The noise figure, the share falls and the model's noise reference come from ngspice's
.noise analysis.
The table is signoff's own (`build/signoff/jacana_wake/spec/table.md`) from `.ci/run` on a clean
clone of 513ae9e, 2026-12-24 (`SIGNOFF OPEN` with only the pending row open); the rows whose limit
names no specification figure are the project's own. Rows without a mode run in high gain.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| noise figure at OUT, worst from 100 MHz to 1 GHz, source at 290 K, from .noise | at most 4.5 | 4.313 | dB | ss_hot | 3.0898 | 4.313 | met on the schematic | jw_core extracted, other leaves schematic |
| noise figure under mismatch (cancellation ratio of the M2 and M3 fingers), from .noise | at most 4.5 | 3.4862 | dB | tt sample 7 | 3.299 | 3.4862 | met on the schematic | jw_core extracted, other leaves schematic |
| voltage gain from the IN pin to the 500 ohm \|\| 0.5 pF mixer load, least from 100 MHz to 1 GHz | at least 14 | 17.015 | dB | ss_hot | 17.015 | 19.093 | met on the schematic | jw_core extracted, other leaves schematic |
| input reflection at IN (50 ohm, external 1.3 uH shunt in place), worst from 100 MHz to 1 GHz | at most -8 | -9.891 | dB | ff_hot | -11.445 | -9.891 | met on the schematic | jw_core extracted, other leaves schematic |
| supply power with the amplifier on and settled, from a transient | at most 22 | 16.625 | mW | tt | 16.625 | 16.625 | met on the schematic | jw_core extracted, other leaves schematic |
| M1's share of the noise integrated over 100 MHz to 1 GHz, at P (no cancellation) over its share at OUT, from .noise: a null | at least 6 | 15.052 | dB | ff_cold | 15.052 | 18.311 | met on the schematic | jw_core extracted, other leaves schematic |
| the same drop of M1's share under mismatch of the M2 and M3 fingers | at least 6 | 17.728 | dB | tt sample 13 | 17.728 | 18.679 | met on the schematic | jw_core extracted, other leaves schematic |
| M2's share of the noise integrated over 100 MHz to 1 GHz, at Q (before the second pair) over its share at OUT, from .noise: the second pair's fall | at least 2 | 3.108 | dB | ss_cold | 3.108 | 4.7496 | met on the schematic | jw_core extracted, other leaves schematic |
| supply current with BIAS_EN low, from a transient | at most 5 | 0.49875 | uA | ff_hot | 0.49875 | 0.49875 | met on the schematic | jw_core extracted, other leaves schematic |
| bias reference current 10 us after a 100 us supply ramp with BIAS_EN following the supply (a dead bias reads near 0) | at least 10 | 26.145 | uA | ss_cold | 26.145 | 58.371 | met on the schematic | jw_core extracted, other leaves schematic |
| bias reference current 1 us after BIAS_EN rises on a steady supply, after 20 us of power-down (a dead bias reads near 0) | at least 10 | 26.145 | uA | ss_cold | 26.145 | 58.371 | met on the schematic | jw_core extracted, other leaves schematic |
| start-up branch current once the bias runs, worst of the ramp and the enable case: the start-up turns itself off | at least 0, at most 1 | 0.22947 | uA | ss_cold | 0.22947 | 0.44108 | met on the schematic | jw_core extracted, other leaves schematic |
| from EN rising at the sequencer until READY is high and a 500 MHz tone at OUT stays within 1 dB of its final amplitude, whole circuit with the sequencer | at most 500 | 377.14 | ns | tt | 377.14 | 377.14 | met on the schematic | jw_core extracted, other leaves schematic |
| failed checks of the sequencer's self-checking bench | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | logic (Verilator, Icarus); the model's parameters from jw_core extracted, other leaves schematic |
| sequencer outputs unknown after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | logic (Icarus) |
| worst setup slack of the routed sequencer, sky130_fd_sc_hd, slow and fast corners, 5% derate | at least 0 | 28.154 | ns | tt | 28.154 | 28.154 | met | routed jw_seq, sky130_fd_sc_hd |
| worst hold slack of the routed sequencer, slow and fast corners, 5% derate | at least 0 | 0.2152 | ns | tt | 0.2152 | 0.2152 | met | routed jw_seq, sky130_fd_sc_hd |
| routing DRC and antenna violations of the routed sequencer | at most 0 | 0 |  | tt | 0 | 0 | met | routed jw_seq, sky130_fd_sc_hd |
| real-number model's gain at 500 MHz against the transistors, parameters from the same run | at most 1 | 0.0047 | dB | tt | 0.0047 | 0.0047 | met on the schematic | model, parameters from jw_core extracted, other leaves schematic |
| whole circuit with the sequencer: transient gain of a 500 MHz tone from IN to OUT after wake | at least 14 | 20.262 | dB | tt | 20.262 | 20.262 | met on the schematic | jw_core extracted, other leaves schematic |
| the same at every corner | at least 14 | 19.134 | dB | ff_hot | 19.134 | 20.62 | met on the schematic | jw_core extracted, other leaves schematic |
| Edwards-Sinsky mu, least from 10 MHz to 10 GHz, IN (with the 1.3 uH shunt) and OUT as 50 ohm ports: unconditionally stable | at least 1 | 1.0039 |  | ff_cold | 1.0039 | 1.0077 | met on the schematic | jw_core extracted, other leaves schematic |
| peak-to-peak at OUTI, Q and G5 over 1.8 to 2 us after a current kick into Q and into G5 with no input, worst of the clamped and the on state: no sustained ringing | at most 1 | 0.44973 | mV | tt | 0.40338 | 0.44973 | met on the schematic | jw_core extracted, other leaves schematic |
| IIP3 on the model, tones at 500 and 510 MHz | at least -10 | -7.9608 | dBm | tt | -7.9608 | -7.9608 | met on the schematic (stretch) | model, parameters from jw_core extracted, other leaves schematic |
| noise figure at typical, worst from 100 MHz to 1 GHz, from .noise | at most 3.5 | 3.4042 | dB | tt | 3.4042 | 3.4042 | met on the schematic (stretch) | jw_core extracted, other leaves schematic |
| READY against the settling of the 500 MHz tone at OUT, CNT = 10, on whole tone periods: 0 or more when the tone is within 1 dB of its final amplitude from the second period after READY, so READY never comes before the gain has settled | at least 0 | 0 | ns | tt | 0 | 0 | met on the schematic | jw_core extracted, other leaves schematic |
| READY against the settling of the 500 MHz tone at OUT at the shortest count, CNT = 0, where the sequencer's floor sets the clamp hold, on whole tone periods: 0 or more when READY never comes before the gain has settled | at least 0 | 0 | ns | tt | 0 | 0 | met on the schematic | jw_core extracted, other leaves schematic |
| current through the bias's clamp speed-up switches with the amplifier on and the clamp released: the speed-up branches of VBQ, VB5 and the servo's tail are off in operation | at least 0, at most 1 | 9.4558e-10 | uA | ss_cold | 9.4558e-10 | 0.1429 | met on the schematic | jw_core extracted, other leaves schematic |
| supply current with BIAS_EN low, from a transient, with MQ and MQC both off in power-down: the project's budget inside the locked 5 uA | at most 1 | 0.49875 | uA | ff_hot | 0.49875 | 0.49875 | met on the schematic | jw_core extracted, other leaves schematic |
| noise figure under mismatch at every corner, worst from 100 MHz to 1 GHz, from .noise: the bias currents' spread, largest at the slow hot corner, where the nominal margin is least | at most 4.5 | 4.4038 | dB | ss_hot sample 7 | 2.8871 | 4.4038 | met on the schematic | jw_core extracted, other leaves schematic |
| input P1dB of a 500 MHz tone available from the 50 ohm port: at least 6 dB above the -40 dBm tone of the wake and function rows, so that their gain is small-signal | at least -34 | -22.991 | dBm | ss_cold | -22.991 | -18.781 | met on the schematic | jw_core extracted, other leaves schematic |
| settled input P1dB of a 500 MHz tone available from the 50 ohm port, the margin kept before the gain step: at least -20 dBm at every corner | at least -20 | -22.991 | dBm | ss_cold | -22.991 | -18.781 | missed on the schematic | jw_core extracted, other leaves schematic |
| the model's settle time, the shortest hold from BIAS_EN to the fall of CLAMP that gives settled gain, from a CNT sweep on the transistors: within the sequencer's floor of 7 cycles | at most 218.75 | 218.75 | ns | tt | 218.75 | 218.75 | met on the schematic | model, parameters from jw_core extracted, other leaves schematic |
| the model's output noise at 500 MHz, its input noise defined at the IN pin and the port at 290 K, against .noise's, either way round | at most 0.5 | 0.0009 | dB | tt | 0.0009 | 0.0009 | met on the schematic | model, parameters from jw_core extracted, other leaves schematic |
| the model's wake at CNT = 0 through the sequencer against the transistors' (READY or the settled tone, the later), either way round: within one period of the 500 MHz tone | at most 2 | 0.445 | ns | tt | 0.445 | 0.445 | met on the schematic | model, parameters from jw_core extracted, other leaves schematic |
| transistor wake runs of the CNT sweep where the model, given the same BIAS_EN and CLAMP edges, disagrees: an unsettled tone at READY not flagged as an early release, a settled one flagged, or the model's gain more than one tone period before the transistors' settled tone | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | model, parameters from jw_core extracted, other leaves schematic |
| IIP3 of the transistors, two equal tones at 500 and 510 MHz available from the 50 ohm port, read where IM3 rises 2 dB per dB against the tones | at least -18 | -13.623 | dBm | ss_cold | -13.623 | -7.9933 | met on the schematic | jw_core extracted, other leaves schematic |
| the specification's stretch IIP3 on the transistors, tones at 500 and 510 MHz | at least -10 | -7.9933 | dBm | tt | -7.9933 | -7.9933 | met on the schematic (stretch) | jw_core extracted, other leaves schematic |
| the model's IIP3 against the transistors' at -40 dBm a tone, a level above the two that give the model its a3, either way round | at most 1 | 0.3416 | dB | tt | 0.3416 | 0.3416 | met on the schematic | model, parameters from jw_core extracted, other leaves schematic |
| the model's input P1dB at 500 MHz against the transistors' settled one, either way round | at most 1 | 0.2294 | dB | tt | 0.2294 | 0.2294 | met on the schematic | model, parameters from jw_core extracted, other leaves schematic |
| input reflection behind the kit's minimum-ESD analog pad (one diode pair and the pad metal at IN, 50 ohm, 1.3 uH shunt), worst from 100 MHz to 1 GHz | at most -8 | -8.2965 | dB | ff_hot | -9.3636 | -8.2965 | met on the schematic | jw_core extracted, other leaves schematic |
| Edwards-Sinsky mu behind the minimum-ESD pad, least from 10 MHz to 10 GHz, IN (with the pad and the shunt) and OUT as 50 ohm ports | at least 1 | 1.0039 |  | ff_cold | 1.0039 | 1.0077 | met on the schematic | jw_core extracted, other leaves schematic |
| gain step at 500 MHz, high gain minus low gain, from the ac bench's two runs | at least 10, at most 14 | 10.944 | dB | ff_hot | 10.944 | 12.858 | met on the schematic | jw_core extracted, other leaves schematic |
| largest move of P, S2, S3, Q, G5, OUTI and G7 between the two modes' operating points: the step is DC-neutral | at most 5 | 1.324 | mV | ff_hot | 0.51372 | 1.324 | met on the schematic | jw_core extracted, other leaves schematic |
| input reflection at IN in low gain (50 ohm, 1.3 uH shunt), worst from 100 MHz to 1 GHz | at most -8 | -10.643 | dB | ff_cold | -11.985 | -10.643 | met on the schematic | jw_core extracted, other leaves schematic |
| input reflection in low gain behind the kit's minimum-ESD analog pad, worst from 100 MHz to 1 GHz | at most -8 | -9.1391 | dB | ff_hot | -9.9265 | -9.1391 | met on the schematic | jw_core extracted, other leaves schematic |
| noise figure in low gain, worst from 100 MHz to 1 GHz, less the gain step at 500 MHz: no more noise than an ideal attenuator of the same step ahead of the specification's 4.5 dB | at most 4.5 | -2.9638 | dB | ff_hot | -5.9526 | -2.9638 | met on the schematic | jw_core extracted, other leaves schematic |
| settled input P1dB of a 500 MHz tone in low gain, available from the 50 ohm port | at least -18 | -9.6821 | dBm | ff_hot | -9.6821 | -7.0519 | met on the schematic | jw_core extracted, other leaves schematic |
| IIP3 of the transistors in low gain, two equal tones at 500 and 510 MHz: printed at every corner, with the mode's stretch bar | at least 0 | 1.211 | dBm | ff_hot | 1.211 | 3.6971 | met on the schematic (stretch) | jw_core extracted, other leaves schematic |
| after GAIN_LO rises, a -30 dBm tone at 500 MHz at OUT within 1 dB of its new amplitude, read on whole periods | at most 100 | 1.924 | ns | ss_cold | 1.923 | 1.924 | met on the schematic | jw_core extracted, other leaves schematic |
| after GAIN_LO falls, a -40 dBm tone at 500 MHz at OUT within 1 dB of its new amplitude, read on whole periods | at most 100 | 1.924 | ns | ss_cold | 1.923 | 1.924 | met on the schematic | jw_core extracted, other leaves schematic |
| supply power in low gain over the power in high gain, the same transient | at most 1 | 0.99917 |  | tt | 0.99917 | 0.99917 | met on the schematic | jw_core extracted, other leaves schematic |
| Edwards-Sinsky mu in low gain, least from 10 MHz to 10 GHz, IN and OUT as 50 ohm ports | at least 1 | 1.327 |  | ss_hot gain_lo=1 | 1.327 | 1.4961 | met on the schematic | jw_core extracted, other leaves schematic |
| ringing after a current kick into Q and G5 in low gain, worst of the clamped and the on state | at most 1 | 0.45034 | mV | ss_hot gain_lo=1 | 0.40564 | 0.45034 | met on the schematic | jw_core extracted, other leaves schematic |
| Edwards-Sinsky mu in low gain behind the minimum-ESD pad, least from 10 MHz to 10 GHz | at least 1 | 1.327 |  | ss_hot | 1.327 | 1.4961 | met on the schematic | jw_core extracted, other leaves schematic |
| the wake with GAIN_LO held high through it, at the shortest count (CNT = 0, the sequencer's floor), where the step's new RC nodes have least time to charge | at most 500 | 283.39 | ns | ss_cold gain_lo=1 | 283.39 | 283.39 | met on the schematic | jw_core extracted, other leaves schematic |
| READY against the settling of the tone with GAIN_LO held high through the wake, CNT = 0 | at least 0 | 0 | ns | ss_cold gain_lo=1 | 0 | 0 | met on the schematic | jw_core extracted, other leaves schematic |
| supply current with BIAS_EN low and GAIN_LO high: the mode draws nothing in power-down | at most 1 | 0.48194 | uA | ff_hot gain_lo=1 | 0.48194 | 0.48194 | met on the schematic | jw_core extracted, other leaves schematic |
| largest move of Q, S2, G7 and OUTI between the modes under mismatch: M3's replica takes M3's current within its random mismatch | at most 5 | 2.3582 | mV | tt sample 20 | 0.031485 | 2.3582 | met on the schematic | jw_core extracted, other leaves schematic |
| the model's gain at 500 MHz in low gain against the transistors' settled gain at -30 dBm, the lowest level of the low-gain compression sweep, parameters from the same run, either way round | at most 1 | 0.0012 | dB | tt | 0.0012 | 0.0012 | met on the schematic | model, parameters from jw_core extracted, other leaves schematic |
| the model's IIP3 in low gain against the transistors' at -20 dBm a tone, the highest level of the low-gain two-tone run, either way round | at most 1 | 0.2213 | dB | tt | 0.2213 | 0.2213 | met on the schematic | model, parameters from jw_core extracted, other leaves schematic |

### Every corner

The same run, from each bench's log:

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| noise figure, worst 100 MHz to 1 GHz (dB) | 3.40 | 3.09 | 4.31 | 3.45 | 4.08 |
| noise figure under mismatch, worst of 20 samples (dB) | 3.49 | 3.23 | 4.40 | 3.59 | 4.15 |
| noise figure at 100 MHz (dB) | 3.36 | 2.77 | 3.51 | 3.45 | 4.08 |
| the same with every device's 1/f part left out (dB) | 2.65 | 2.07 | 2.94 | 2.37 | 3.31 |
| gain, least (dB) | 18.05 | 17.34 | 17.01 | 19.09 | 17.56 |
| S11, worst (dB) | -11.28 | -11.42 | -11.44 | -10.52 | -9.89 |
| S11 behind the minimum-ESD pad (dB) | -9.34 | -9.36 | -9.36 | -9.05 | -8.30 |
| S11 behind the five-pair ESD pad (dB) | -7.20 | -7.08 | -7.01 | -7.35 | -6.53 |
| noise figure behind the minimum-ESD pad (dB) | 3.47 | 3.15 | 4.39 | 3.46 | 4.09 |
| noise figure behind the five-pair ESD pad (dB) | 3.68 | 3.37 | 4.65 | 3.48 | 4.11 |
| mu behind the minimum-ESD pad | 1.0056 | 1.0073 | 1.0077 | 1.0039 | 1.0041 |
| M1's share fall (dB) | 18.31 | 17.31 | 15.86 | 15.05 | 16.44 |
| M2's share fall (dB) | 3.64 | 3.11 | 3.15 | 3.99 | 4.75 |
| active power (mW) | 16.62 | 10.20 | 15.23 | 17.34 | 25.96 |
| sleep current (uA) | 0.0029 | 0.0005 | 0.0132 | 0.0009 | 0.4987 |
| IIP3 of the transistors, tones at 500 and 510 MHz (dBm) | -7.99 | -13.62 | -9.68 | -8.66 | -8.09 |
| IM3 slope against the tones (dB/dB) | 2.10 | 1.98 | 2.37 | 2.04 | 2.36 |
| input P1dB at 500 MHz, settled (dBm) | -20.00 | -22.99 | -22.21 | -18.78 | -19.90 |
| tone gain after wake (dB) | 20.26 | 20.21 | 20.13 | 20.62 | 19.13 |
| mu, least | 1.0056 | 1.0073 | 1.0077 | 1.0039 | 1.0041 |
| kick, peak-to-peak (mV) | 0.450 | 0.438 | 0.445 | 0.403 | 0.428 |
| READY margin at CNT = 0 (ns) | 0 | 0 | 0 | 0 | 0 |
| Iref after the supply ramp (uA) | 40.2 | 26.1 | 40.1 | 37.6 | 58.4 |

IM3 has a1's sign (the gain expands) at tt, ss_cold and ff_cold, where it rises 1.98 to 2.10 dB per
dB between -50 and -45 dBm a tone. At ss_hot a3 changes sign between those levels, and at ff_hot,
where IM3 is compressive, it rises 2.48 and 2.36 dB per dB at both pairs of levels; there IIP3 is
the lowest of the three levels' intercepts, from -40 dBm (`benches.md`). The input P1dB is read
over ten tone periods after 380 ns (130 ns for the three lowest levels), when the slow DC paths that
even-order products drive have settled to within 0.1 dB of gain at ss_cold. The input P1dB misses
the project's -20 dBm at ss_cold and ss_hot; it is listed in `signoff/pending`. The noise figure
under mismatch is the worst of the 20 fixed-seed samples of the noise bench at each corner (row
nf_mismatch_corners).

### Behind the kit's analog pads

The pad is the chip's, so the benches place it on the board side of IN (`jw_pad` in
`bench/board.spice`, with `jw_pad_minesd` and `jw_pad_esd` for your own decks): the kit's ESD diodes with their area and perimeter, and the pad metal's
capacitance extracted from the kit's pad layout, 416 fF for the minimum-ESD pad and 850 fF for the
five-pair ESD pad. The table above gives S11, mu and the noise figure behind each. Use the
minimum-ESD pad: behind it S11 is at most -8.30 dB (ff_hot) and the noise figure at most 4.39 dB
(ss_hot). Behind the five-pair pad S11 reaches -6.53 dB at ff_hot, so the match does not hold there.
At ff_hot the match keeps -8 dB with the minimum-ESD pad's 0.51 pF at IN (diodes and metal) and
0.30 dB to spare. It holds there under the kit's mismatch as well: samples 1 to 20 read -8.13 to
-8.36 dB in high gain and -9.06 to -9.17 dB in low gain (`signoff sim signoff/jacana_wake.toml pad
--corner ff_hot --samples 20` on 513ae9e). Mismatch behind the pad was not run at the other corners,
where the match has 0.75 dB or more to spare. The capacitance that the match tolerates at each
corner, in both modes, is in "Gain-step mode".

### Noise at 100 MHz

The flicker noise of the core's devices costs 0.7 dB of noise figure at 100 MHz at tt (3.36 dB, and
2.65 dB with every device's 1/f part left out) and 0.6 to 1.1 dB at the other corners. Above about
4 MHz of flicker corner at tt the output noise is white (noise plot below).

## Gain-step mode

GAIN_LO high lowers the gain at 500 MHz by 10.9 to 12.9 dB over the corners and raises the input
P1dB by about 13 dB, with the input still matched. You set it from the AGC at any time while the
macro is on; it needs no clamp and no sequencer step, and it may be held high through a wake and in
power-down. In low gain M3 leaves the signal path and a replica takes its current, a feedback path
beside RF keeps the input's real part, G5 follows OUTI down and a 65 ohm shunt at OUT sets the rest
(`jw_step.md`). No switch closes a DC path, so the operating point moves by at most 1.3 mV between
the modes (2.4 mV under mismatch, 20 samples at tt), and a tone at OUT is within 1 dB of its new
amplitude in the first whole period after either edge.

Both modes at every corner, jw_core extracted and the other leaves as schematics, from the CI run on
513ae9e (the benches' logs; the noise figures come from `.noise`):

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | bench |
|---|---|---|---|---|---|---|
| gain at 500 MHz, high / low (dB) | 20.30 / 8.04 | 20.27 / 7.50 | 20.18 / 7.93 | 20.65 / 7.79 | 19.15 / 8.20 | ac |
| gain step at 500 MHz (dB) | 12.26 | 12.78 | 12.26 | 12.86 | 10.94 | ac, row gain_step |
| gain, least in the band, high / low (dB) | 18.05 / 6.37 | 17.34 / 6.39 | 17.01 / 6.86 | 19.09 / 4.86 | 17.56 / 5.35 | ac |
| S11 worst, high / low (dB) | -11.28 / -11.98 | -11.42 / -11.92 | -11.44 / -11.82 | -10.52 / -10.64 | -9.89 / -10.86 | ac, rows s11, s11_lo |
| S11 behind the minimum-ESD pad, high / low (dB) | -9.34 / -9.93 | -9.36 / -9.75 | -9.36 / -9.65 | -9.05 / -9.24 | -8.30 / -9.14 | pad, rows s11_pad, s11_pad_lo |
| S11 behind the five-pair ESD pad, high / low (dB) | -7.20 / -7.67 | -7.08 / -7.37 | -7.01 / -7.25 | -7.35 / -7.59 | -6.53 / -7.23 | pad, printed |
| capacitance at IN the match tolerates, high / low (fF) | 948 / 1139 | 944 / 1060 | 946 / 1039 | 904 / 1008 | 597 / 898 | pad, printed |
| noise figure worst, high / low (dB) | 3.40 / 7.66 | 3.09 / 6.82 | 4.31 / 8.01 | 3.45 / 8.53 | 4.08 / 7.98 | noise, noise_lo (.noise) |
| low-gain noise figure less the step (dB) | -4.60 | -5.95 | -4.25 | -4.33 | -2.96 | noise_lo, row nf_lo (.noise) |
| noise figure behind the minimum-ESD pad, high / low (dB) | 3.47 / 7.67 | 3.15 / 6.83 | 4.39 / 8.15 | 3.46 / 8.53 | 4.09 / 7.99 | pad (.noise) |
| noise figure behind the five-pair ESD pad, high / low (dB) | 3.68 / 7.67 | 3.37 / 6.83 | 4.65 / 8.46 | 3.48 / 8.54 | 4.11 / 7.99 | pad (.noise) |
| input P1dB, settled, high / low (dBm) | -20.00 / -8.22 | -22.99 / -7.05 | -22.21 / -8.97 | -18.78 / -8.37 | -19.90 / -9.68 | compression, compression_lo |
| two-tone IIP3, high / low (dBm) | -7.99 / 2.58 | -13.62 / 1.78 | -9.68 / 2.30 | -8.66 / 3.70 | -8.09 / 1.21 | twotone, twotone_lo |
| settling after GAIN_LO rises / falls (ns) | 1.92 / 1.92 | 1.92 / 1.92 | 1.92 / 1.92 | 1.92 / 1.92 | 1.92 / 1.92 | gain_edge |
| supply power, high / low (mW) | 16.62 / 16.61 | 10.20 / 10.19 | 15.23 / 15.22 | 17.34 / 17.33 | 25.96 / 25.94 | supply |
| mu behind the minimum-ESD pad, high / low | 1.0056 / 1.3919 | 1.0073 / 1.3698 | 1.0077 / 1.3270 | 1.0039 / 1.4961 | 1.0041 / 1.4105 | pad |
| largest DC move between the modes (mV) | 0.87 | 0.51 | 0.84 | 0.84 | 1.32 | ac, row gain_step_dc |

The figures are against the mode's rows: step 10 to 14 dB, S11 at most -8 dB in low gain without and
with the minimum-ESD pad, the low-gain noise figure less the step at most 4.5 dB, the low-gain P1dB
at least -18 dBm, the settling at most 100 ns, power in low gain no higher than in high gain at tt
(0.08 % lower), and the low-gain IIP3's stretch bar of 0 dBm, met at every corner. The settling reads
1.92 ns, the first whole period after the edge, which is the bench's resolution. A -22 dBm tone
across the high-to-low edge, near the high-gain P1dB, also settled in one period at ss_cold and
ss_hot (a copy of the gain_edge deck, schematic, on the circuit before the larger reference pair). With GAIN_LO held high the wake at
CNT = 0 takes 283.4 ns and READY keeps its margin at ss_cold and ss_hot, and the sleep current is
0.48 uA at ff_hot. mu in low gain is at least 1.33 behind the minimum-ESD pad at every corner and
1.33 without a pad at ss_hot; the kick in low gain reads 0.45 mV at ss_hot and 0.41 mV at ff_cold.

Behind the five-pair ESD pad S11 misses -8 dB in both modes (-6.53 dB at ff_hot in high gain), so use
the minimum-ESD pad. The capacitance row gives the largest capacitance at IN, with no pad, for which
S11 stays at -8 dB or below over the band; the minimum-ESD pad adds about 0.51 pF, so at ff_hot in
high gain it leaves about 90 fF for your own routing.

The operating points of both modes (ac bench, same run):

| node | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| P high / low (V) | 1.0661 / 1.0661 | 1.1726 / 1.1726 | 0.9370 / 0.9371 | 1.1664 / 1.1664 | 0.9505 / 0.9506 |
| S2 high / low (V) | 0.8032 / 0.8030 | 0.8260 / 0.8259 | 0.8038 / 0.8035 | 0.8059 / 0.8057 | 0.8007 / 0.8004 |
| S3 high / low (V) | 0.8032 / 0.8030 | 0.8260 / 0.8259 | 0.8038 / 0.8035 | 0.8059 / 0.8057 | 0.8007 / 0.8004 |
| Q high / low (V) | 0.8032 / 0.8030 | 0.8260 / 0.8259 | 0.8038 / 0.8035 | 0.8059 / 0.8057 | 0.8007 / 0.8004 |
| G5 high / low (V) | 1.3890 / 1.3890 | 1.4890 / 1.4890 | 1.3430 / 1.3430 | 1.4519 / 1.4519 | 1.3157 / 1.3157 |
| OUTI high / low (V) | 0.4434 / 0.4434 | 0.5302 / 0.5302 | 0.3945 / 0.3945 | 0.5080 / 0.5080 | 0.3644 / 0.3645 |
| G7 high / low (V) | 0.4198 / 0.4207 | 0.2981 / 0.2986 | 0.3860 / 0.3868 | 0.4568 / 0.4576 | 0.5116 / 0.5129 |

### When to switch

Low gain raises both the noise floor and IIP3, so above some input level it gives the better ratio
of signal to noise and third-order distortion. `scripts/agc_point.py` finds that level at each corner
from the run's `values.csv`: for one of two equal tones at level P, the noise floor is
kT B + NF of the mode and the distortion ratio 2 (IIP3 - P), and the level is where the two modes'
combined ratios are equal. In 1 MHz of bandwidth (CI run on 513ae9e):

| corner | NF high / low (dB) | IIP3 high / low (dBm) | P1dB high / low (dBm) | switch at (dBm) | SNDR there (1 MHz, dB) |
|---|---|---|---|---|---|
| tt | 3.40 / 7.66 | -7.99 / 2.58 | -20.00 / -8.22 | -41.4 | 64.9 |
| ss_cold | 3.09 / 6.82 | -13.62 / 1.78 | -22.99 / -7.05 | -45.6 | 61.6 |
| ss_hot | 4.31 / 8.01 | -9.68 / 2.30 | -22.21 / -8.97 | -42.6 | 63.4 |
| ff_cold | 3.45 / 8.53 | -8.66 / 3.70 | -18.78 / -8.37 | -41.5 | 64.0 |
| ff_hot | 4.08 / 7.98 | -8.09 / 1.21 | -19.90 / -9.68 | -41.5 | 64.5 |

Switch to low gain from about -42 dBm (-46 dBm at ss_cold), well below the high-gain P1dB, and back
to high gain a few dB lower to give the AGC hysteresis. In a narrower channel the level moves down by
a third of the bandwidth ratio in dB (200 kHz: -43.8 dBm at tt).

## Power and sleep current

Active power follows Iref, which the constant-gm loop sets about in proportion to T / R_B, so it is
given at every corner and crossing. The core's stack of MQ, MQC, M2, M3 and MQD carries one current,
and M4 runs at M2's density, so every core current follows the MQ replica.

| corner | active power (mW) | sleep current (uA) |
|---|---|---|
| tt | 16.62 | 0.0029 |
| ss_cold | 10.20 | 0.0005 |
| ss_hot | 15.23 | 0.0132 |
| ff_cold | 17.34 | 0.0009 |
| ff_hot | 25.96 | 0.499 |

The five corners come from the supply bench of the CI run on 513ae9e. In power-down VBQ and MQ's gate
GQ sit at VDD, so MQ and its cascode MQC are both off. The crossings of the corners
(`doc/crossings.md`) were run on 69f4324, before the margins work and the larger reference pair, and
not again: there the active power read 12.79 mW (ss_cold_rlow) to 20.34 mW (ff_hot_lowv) and the
sleep current up to 2.80 uA (ff_hot_lowv).

The sequencer's Off leakage is read from the routed netlist's power report with EN low, CLK stopped
low and every register cleared, on its own digital supply:

| corner of the Liberty files | Off leakage |
|---|---|
| ss, -40 C, 1.60 V (slow) | 0.031 nA |
| ff, 100 C, 1.95 V (fast) | 345 nA |

These come from the flow bench of the CI run on 513ae9e. The fast figure is
pessimistic, because the kit has no ff file at 85 C and 1.89 V, and leakage rises with both. In the
worst case the macro and its sequencer together draw about 0.85 uA in sleep, on two supplies.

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
plate, about 6600 um2 at the same factor, which the total above leaves out. The 63 reference-pair fingers
added to MA and MB, and R_B's longer body, add about 140 um2 of footprint, about 520 um2 at the same
factor, which the total leaves out too.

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
| a1 | gain from IN to OUT at 500 MHz | ac bench | 10.35 V/V (20.299 dB) |
| a3 | small-signal third-order coefficient | twotone bench, IM3 below the tones at the two lowest levels that rise 2 dB per dB, with the sign from the products' phase | 832.1 V/V^3 (a3 / a1 = 80.39 1/V^2, expansive) |
| v_lim_v | output level of the soft limit | compression bench, the limit whose model loses 1 dB at the transistors' settled input P1dB | 0.286 V (the transistors' settled P1dB -20.00 dBm) |
| vn_in_v_rthz | added noise density referred to the IN pin, port excluded | noise bench (.noise) at 500 MHz | 0.4354 nV/rtHz |
| i_on_a | supply current, on | supply bench | 9.236 mA |
| i_off_a | supply current, BIAS_EN low | supply bench | 0.0029 uA |
| t_settle_ns | shortest hold from BIAS_EN to the fall of CLAMP that gives settled gain, in whole clock cycles | wake runs with holds of 1, 2, 7 and 10 cycles | 218.75 ns |
| t_release_ns | from the fall of CLAMP until the tone is within 1 dB | the same wake runs | 2.0 ns |
| t_early_ns | from BIAS_EN until the tone is within 1 dB after an early release | the wake runs released early (the 1- and 2-cycle holds at tt) | 523.2 ns |

Every transistor run of the model benches has jw_core extracted and the other leaves as schematics.
The model benches at tt gave the following (CI run on 513ae9e):

| figure | model | transistors | difference |
|---|---|---|---|
| gain of a -40 dBm tone at 500 MHz | 20.304 dB | 20.300 dB (settled, lowest level of the compression bench) | 0.005 dB |
| IIP3 at -40 dBm a tone, tones at 500 and 510 MHz | -7.96 dBm | -8.30 dBm (twotone bench) | 0.342 dB |
| input P1dB at 500 MHz | -20.23 dBm | -20.00 dBm (compression bench, settled) | 0.229 dB |
| output noise at 500 MHz, port at 290 K | 6.539 nV/rtHz | 6.540 nV/rtHz (.noise) | 0.0009 dB |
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

These come from the flow bench of the CI run on 513ae9e.

## Figures not met

**Input P1dB.** The settled input P1dB misses the project's -20 dBm at two corners: -22.99 dBm at
ss_cold and -22.21 at ss_hot; tt reads -19.997 dBm, ff_hot -19.90 and ff_cold -18.78. The output
stage compresses first, because M5 cuts off at the trough of OUTI, and a stronger M5 costs the M2
share fall. Seven attempts are in `doc/failures.md`; the row stays in `signoff/pending`.

**Budgets of the margins work.** Power is 16.62 mW at tt against 16.2 mW, and 25.96 mW at ff_hot,
within its 27 mW. These are the project's plan, not rows; the specification's rows are met. Behind
the kit's five-pair ESD pad S11 reads -6.53 to -7.35 dB and the noise figure up to 4.65 dB (ss_hot),
so only the minimum-ESD pad keeps the match.

**Not measured.** The area of the whole macro (it is not drawn, see Area), the sequencer's leakage
at exactly 85 C and 1.89 V, the wake bench at the crossings, and every crossing since the margins
work. Two of the plots below were made before the margins work and have not been made again.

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
