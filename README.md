# jacana-wake

jacana-wake is a hard LNA macro for a duty-cycled sub-GHz IoT receiver on SKY130 (sky130A). It covers
100 MHz to 1 GHz with no inductor on chip, cancels the noise of its input device and of its first
canceller (two-fold noise cancellation), runs from a constant-gm bias with start-up and power-down,
holds its output with a clamp while it wakes, and is woken by a small SystemVerilog sequencer in under
500 ns. It drives a passive-mixer input (500 ohm in parallel with 0.5 pF) and needs a 1.3 uH shunt
inductor at its input on the board.

The amplifier core jw_core reuses its current: the pMOS source that feeds its cascoded canceller
stack is itself a canceller, driven from the input, and the diode load at its summing node sees a
third of that node's swing, which was what set the third-order intermodulation. The output
stage's pMOS M7 takes the input's signal too, beside M4, and in power-down MQ is off by its gate as
well as by its cascode. The match holds behind the kit's minimum-ESD analog pad at the five corners,
and at ff_hot, where it is tightest, also under the kit's mismatch. The core is drawn
(a Magic script) and signed off on its own; every row of the macro simulates its extracted netlist, with the bias, coupling, clamp and control cells as
schematics. A real-number SystemVerilog model of the macro (`rtl/jw_lna_rnm.sv`) takes its
parameters from transistor runs at the same corner. It has a gain, a third-order term and a soft
limit for each gain mode, and its gain follows a GAIN_LO edge after the transistors' switching time.
The sequencer goes through the stock OpenROAD flow on sky130_fd_sc_hd. The datasheet, written for
the radio designer who uses the macro, is [doc/datasheet.md](doc/datasheet.md). Open items are
listed in `signoff/pending`.

## Block diagram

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
 jw_ctl: buffers for BIAS_EN and CLAMP, both polarities, and the wake pulse WK that empties C_Q
 jw_seq (sky130_fd_sc_hd, SoC supply): CLK 32 MHz, RST_N, EN, CNT[3:0] -> BIAS_EN, CLAMP, READY
```
## Results

The table is `build/signoff/jacana_wake/spec/table.md` of the whole `signoff run
signoff/jacana_wake.toml` that `.ci/run` made on a fresh clone of commit 513ae9e (2026-12-24, with an
empty HOME on 8 cores; `SIGNOFF OPEN` for the macro with only the pending row open, `SIGNOFF PASS` for
the core, 6 of 6 planted faults caught), copied here with a column that names the netlist. Every
analog row simulates jw_core extracted from its layout (capacitance only, with the labelled
gate-resistance and rail estimates) and the other leaves, jw_step among them, as schematics with
their labelled estimates; signoff's status column says "on the schematic" because those leaves are
schematics. The model's rows run the real-number model with parameters taken in the same bench from
transistor runs at tt (`doc/benches.md`). The noise figure, the M1 and M2 share falls and the model's
noise reference come from `.noise`. Rows without a mode run in high gain (GAIN_LO low); the
gain-step rows say which mode they read. jw_core measures 85.53 x 30.3 um (2592 um2).
`signoff/pending` holds one row: the settled input P1dB in high gain misses the project's -20 dBm at
two corners (-22.99 dBm at ss_cold, -22.21 at ss_hot), after seven recorded attempts at the output
stage (`doc/failures.md`).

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

Per corner, from the same run (the benches' own logs under `build/signoff/jacana_wake/spec/`):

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

These are high-gain figures with the gain-step switches present and off. The reference pair of four
MA and 64 MB fingers (711c6c8) holds the noise figure within 4.5 dB under mismatch at every corner.
Against the CI run on 1bda94b, with one MA and four MB fingers, it moved Iref from 23.9 to 62.3 uA
over the corners to 26.1 to 58.4 uA, so the noise figure at ss_hot fell from 4.37 to 4.31 dB, power
rose at tt from 16.47 to 16.62 mW and fell at ff_hot from 27.45 to 25.96 mW, S11 behind the
minimum-ESD pad at ff_hot went from -8.17 to -8.30 dB, the settled P1dB at ss_cold from -23.17 to
-22.99 dBm, and the sleep current at ff_hot from 0.47 to 0.50 uA. At ss_hot a3 changes sign between
-50 and -45 dBm a tone, and at ff_hot IM3 rises faster than 3:1 at both pairs of levels, so there
IIP3 is the lowest of the three levels' intercepts (`a3_null = 1`, `doc/benches.md`). The gain-step
mode's figures at every corner are in `doc/datasheet.md`, "Gain-step mode". The crossings of the
corners are in `doc/crossings.md`; they were not rerun with the gain step or with this pair.

## Sign-off time

Every deck records its ngspice run's wall and CPU time, and every command bench its own and its
children's, in `run_time.txt` of the run folder; `scripts/bench_times.py table` reads them all, and
`.ci/run` prints the table after the sign-off. From the clean-clone CI run on 711c6c8, the circuit
of the results above, with nothing else running (8 cores, signoff running up to eight runs at a
time; post scripts not counted):

| configuration | bench or fault | runs | longest run (min) | wall, summed (min) | CPU (min) |
|---|---|---|---|---|---|
| jacana_wake | ac | 5 | 0.1 | 0.5 | 0.4 |
| jacana_wake | compression | 5 | 5.4 | 26.2 | 21.6 |
| jacana_wake | compression_lo | 5 | 2.6 | 11.7 | 11.7 |
| jacana_wake | flow | 1 | 2.0 | 2.0 | 1.4 |
| jacana_wake | gain_edge | 5 | 1.5 | 7.0 | 7.0 |
| jacana_wake | model | 1 | 5.3 | 5.3 | 14.3 |
| jacana_wake | model_wake | 1 | 3.8 | 3.8 | 9.9 |
| jacana_wake | noise | 105 | 0.2 | 12.1 | 11.7 |
| jacana_wake | noise_lo | 5 | 0.1 | 0.4 | 0.4 |
| jacana_wake | pad | 5 | 0.7 | 2.7 | 2.7 |
| jacana_wake | seq | 1 | 4.4 | 4.4 | 5.6 |
| jacana_wake | stab | 7 | 2.1 | 12.9 | 11.4 |
| jacana_wake | startup | 5 | 0.3 | 1.2 | 1.2 |
| jacana_wake | supply | 6 | 0.6 | 2.8 | 2.7 |
| jacana_wake | twotone | 5 | 3.8 | 16.5 | 14.7 |
| jacana_wake | twotone_lo | 5 | 2.0 | 8.5 | 8.5 |
| jacana_wake | wake | 5 | 5.5 | 24.1 | 16.1 |
| jacana_wake | wake_cnt0 | 7 | 3.3 | 20.6 | 20.4 |
| jacana_wake | fault m3_coupled_from_input (noise) | 5 | 0.2 | 0.7 | 0.6 |
| jacana_wake | fault model_vbc_bypass_polarity (model_wake) | 1 | 3.2 | 3.2 | 10.5 |
| jacana_wake | fault rf_layout_length (pad) | 5 | 0.6 | 2.2 | 2.2 |
| jacana_wake | fault step_switch_polarity (ac) | 5 | 0.1 | 0.3 | 0.3 |
| jw_core | noise | 5 | 0.2 | 0.6 | 0.6 |
| all | | | | | 175.8 |

That run took 1622 s of wall time and 184.8 CPU minutes, inside the 30 minutes and 200 CPU minutes
that CI aims at. It ended in `SIGNOFF FAIL`, only because the two-tone script gave no IIP3 at
ff_hot (fixed in 513ae9e, `doc/benches.md`); every deck ran as in the run of the results. That run
on 513ae9e took 1886 s and 212.8 CPU minutes, with 20 runs of the pad bench and two wake sweeps
beside it at the lowest priority, and a clean-clone run on 9ba395c (the same circuit, documents
changed only), with nothing beside it, took 1815 s and 210.1 CPU minutes with the same figures.
The CPU time is therefore not reliably inside its limit. The noise bench's mismatch runs at every
corner (row nf_mismatch_corners) cost about 9 of those CPU minutes. The same decks take very different CPU time
from run to run on this machine: the run on 1bda94b took 2395 s and 277.6 CPU minutes, with the cut
compression deck at 40.8 CPU minutes against 21.6 here. The cuts are in `doc/benches.md`. The
sequencer's two faults run its own testbenches (`make seq-test`) and jw_core's layout fault runs
LVS; neither simulates a transistor, so they have no row here.

## Pins

| pin | kind | function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V; VSS is the substrate |
| IN | RF input | 50 ohm; needs the external 1.3 uH shunt to VSS, which also sets IN at 0 V DC |
| OUT | RF output | AC-coupled, 0 V DC through the mixer load |
| BIAS_EN | digital input | 1: bias on; 0: power-down |
| CLAMP | digital input | 1: OUT held at VSS and the bias filters bypassed |
| GAIN_LO | digital input | 0: high gain; 1: low gain, about 12 dB less at 500 MHz, set by the AGC while the macro is on |

The sequencer `jw_seq` (`rtl/jw_seq.sv`) drives BIAS_EN and CLAMP. EN low or RST_N low puts it in Off
(BIAS_EN 0, CLAMP 1, READY 0) at once, with no clock edge, so CLK may stop in Off. EN rising is taken
through a two-flop synchroniser, BIAS_EN rises, CLAMP is held for max(CNT, 7) cycles and then falls
as READY rises. CLK must run from EN rising until READY. The shortest clamp hold after which the tone
is within 1 dB of its final gain when READY rises is 6 cycles at ss_cold and at most 4 at ss_hot
(wake sweep at -40 dBm, jw_core extracted, `doc/jw_seq.md`), so the floor of 7 cycles leaves one
cycle at ss_cold and no count can open the clamp early. At 32 MHz and the worst synchroniser phase,
every CNT from 0 to 7 raises READY 281.4 ns after EN and the wake reads 283.4 ns; CNT 10 reads 375
to 377 ns. CNT 14 and 15 exceed the specification's 500 ns from the sequencer alone.

## Tools and set-up

The project needs ngspice 45, xschem, Magic, netgen and KLayout, Verilator, Icarus Verilog, OpenROAD
with Yosys and the OpenROAD flow scripts under `FLOW_HOME` (platform sky130hd), GNU make, Python 3 with
pytest and NumPy, the sky130A PDK under `PDK_ROOT`, and `signoff`, the sign-off command of this
machine. The sign-off is `signoff run signoff/jacana_wake.toml` for the macro and `signoff run
signoff/jw_core.toml` for the drawn core; only a last line of `SIGNOFF PASS` is signed off. While
open items remain the last line is `SIGNOFF OPEN` (all failures are listed in `signoff/pending`) or
`SIGNOFF FAIL`.

On a fresh machine two commands do all the set-up:

| command | what it does |
|---|---|
| `make sim-tt` | netlists the leaf cells, draws jw_core, builds the sequencer's d_cosim library and runs every bench of the macro at the typical corner |
| `make test` | builds the same and runs the project's tests (`python3 -m pytest tests`) |

Design-time targets, outside CI:

| command | what it does |
|---|---|
| `make layout` | draws jw_core with Magic into build/layout |
| `make antenna` | Magic's antenna check on the drawn jw_core; fails on any violation or an unread report (also run by `.ci/run`) |
| `make layout-png`, `make layout-caps` | the core's picture in doc/, and its extracted wiring capacitance |
| `make wake-sweep CORNER=ss_cold COUNTS="4 5 6 7"` | the wake bench for other clamp holds, with the sequencer's floor at one cycle |
| `make crossings` | each block's shortest bench at the crossings of the corners (`doc/crossings.md`) |
| `make flow`, `make flow-bench` | the sequencer through the stock OpenROAD flow into build/flow, and its slack, violation and leakage figures |
| `make plots` | the datasheet's plots in doc/plots from their own runs at tt and the other corners (tens of minutes on two cores, most of it the settled compression sweep to -12 dBm of `bench/plots/compression.sp`; matplotlib in a venv under build) |
| `make schematic-png` | the picture of the jw_core schematic in doc/ (xschem under Xvfb) |

`.ci/run` installs pytest and NumPy from PyPI and make, patch and rsync from Debian, runs `make test`
and `make antenna`, then `signoff run` on every configuration in `signoff/`, each even when an earlier
one failed, prints the bench time table, its wall time and its CPU time, and exits non-zero if any
configuration failed.

## Files

| path | contents |
|---|---|
| `xschem/` | leaf cells: jw_core, jw_couple, jw_bias, jw_clamp, jw_ctl |
| `layout/` | the Magic script that draws jw_core, its antenna check, its picture renderer and capacitance reader |
| `spice/jacana_wake.spice` | the macro above the leaves, with the labelled estimates |
| `spice/jw_seq_cosim.inc` | the sequencer in ngspice through d_cosim |
| `rtl/` | jw_seq and its d_cosim wrapper, and the macro's real-number model jw_lna_rnm |
| `bench/` | ngspice benches: ac, noise, stab, supply, startup, compression, twotone, wake at CNT 10 and at CNT 0, pad (match, mu and noise behind the kit's analog pads); board, pad and mixer models; `benches.toml`, the bench list that the configurations include (with the command benches model, model_wake, seq and flow); `plots/`, the decks of `make plots` |
| `tb/seq/` | the sequencer's Verilator bench, its Icarus bench around the model and its Icarus reset test |
| `tb/model/` | the model's runs for the model benches (gain and two tones in either gain mode, noise, wake, given edges, a GAIN_LO edge) |
| `flow/` | the sequencer's ORFS configuration, constraints and report scripts |
| `mk/` | make fragments: layout, sequencer, flow, plots and schematic picture |
| `scripts/` | measurement scripts for the noise, compression, two-tone and wake benches, the antenna check, the wake sweep, the model benches, the flow's reports, the plots and the bench times |
| `signoff/` | the sign-off configurations, the locked limits and the open items |
| `crossings/` | the configuration for the crossings of the corners |
| `doc/` | the datasheet with its plots, design notes, layout notes, crossings, design review, failures |
| `tests/` | tests of the scripts, planted faults (`tests/faults/`) and own inputs (`tests/cases/`) |
