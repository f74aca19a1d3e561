# jacana-wake datasheet

jacana-wake is a low-noise amplifier macro for a duty-cycled sub-GHz receiver on sky130A. It covers
100 MHz to 1 GHz with no inductor on chip and drives a passive-mixer input directly. The input is a
common-gate device M1 with its load RD1, which sets the 50 ohm match. M2 and the pMOS MQ from the
input and M3 from M1's drain cancel M1's channel noise; MQ is the current source of the M2 and M3
stack, so its current does double duty. A second pair (M4 from the input, M5 as a follower from Q)
lowers the noise of M2. A constant-gm bias keeps the match over process and temperature, and a clamp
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
          |        |                            |   + M7 (pMOS source, gate G7 from the servo)
          |        |                          C_OUT -- OUT --+-- clamp nMOS ---- 500 ohm || 0.5 pF
 jw_bias: beta multiplier, start-up, power-down -> VB1, VBQ (cascoded MQ replica), VBP, VB5, VBC
          (RC filtered, bypassed while CLAMP); servo holding OUTI at an M5 replica's source -> G7
 jw_couple: RF, R_T, R5, R_Q and R_QG bypassed while CLAMP is high, so the operating point settles
          in the clamp
 jw_ctl: buffers for BIAS_EN and CLAMP, both polarities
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
the schematic" because those leaves are schematics. The Source column names this as "jw_core
extracted, other leaves schematic". Rows marked yes in the .noise column come from ngspice's .noise
analysis. The runs are the following:

| run | what was run |
|---|---|
| CI | `.ci/run` on a clean clone of ffc9d86, 2026-12-23 (1045 s): `signoff run signoff/jacana_wake.toml`, whole, with its model, seq and flow benches; `SIGNOFF PASS` |

Rows of the specification:

| row | figure | limit | worst | corner | source | .noise | run | status |
|---|---|---|---|---|---|---|---|---|
| nf | noise figure at OUT, worst from 100 MHz to 1 GHz, source at 290 K | at most 4.5 dB | 4.1797 dB | ss_hot | jw_core extracted, other leaves schematic | yes | CI | met |
| nf_mismatch | the same under mismatch of the M2 and M3 fingers, 20 seeds | at most 4.5 dB | 3.5715 dB | tt, sample 10 | jw_core extracted, other leaves schematic | yes | CI | met |
| gain | voltage gain from IN to the mixer load, least from 100 MHz to 1 GHz | at least 14 dB | 17.787 dB | ss_hot | jw_core extracted, other leaves schematic | | CI | met |
| s11 | input reflection at IN with the shunt in place, worst from 100 MHz to 1 GHz | at most -8 dB | -8.3983 dB | ff_hot | jw_core extracted, other leaves schematic | | CI | met |
| power | supply power, amplifier on and settled | at most 22 mW | 21.511 mW | tt | jw_core extracted, other leaves schematic | | CI | met |
| m1_cancel | fall of M1's noise share from P to OUT, 100 MHz to 1 GHz | at least 6 dB | 14.425 dB | ss_hot | jw_core extracted, other leaves schematic | yes | CI | met |
| m1_cancel_mismatch | the same under mismatch, 20 seeds | at least 6 dB | 17.458 dB | tt, sample 10 | jw_core extracted, other leaves schematic | yes | CI | met |
| m2_cancel | fall of M2's noise share from Q to OUT, 100 MHz to 1 GHz | at least 2 dB | 2.4666 dB | ss_hot | jw_core extracted, other leaves schematic | yes | CI | met |
| sleep | supply current with BIAS_EN low | at most 5 uA | 0.17529 uA | ff_hot | jw_core extracted, other leaves schematic | | CI | met |
| start_ramp | bias reference current 10 us after a 100 us supply ramp | at least 10 uA | 23.942 uA | ss_cold | jw_core extracted, other leaves schematic | | CI | met |
| start_enable | bias reference current 1 us after BIAS_EN rises | at least 10 uA | 23.942 uA | ss_cold | jw_core extracted, other leaves schematic | | CI | met |
| start_off | start-up branch current once the bias runs | 0 to 1 uA | 0.22947 to 0.44108 uA | ss_cold (least) | jw_core extracted, other leaves schematic | | CI | met |
| wake | EN rising to READY high and the 500 MHz tone within 1 dB, CNT = 10, with the sequencer | at most 500 ns | 377.13 ns | tt | jw_core extracted, other leaves schematic | | CI | met |
| seq_bench | failed checks of the sequencer's own testbench (Verilator) and of its testbench around the model (Icarus) | at most 0 | 0 | tt | logic, with the model's parameters from jw_core extracted, other leaves schematic | | CI | met |
| seq_reset | sequencer outputs unknown after reset, Icarus | at most 0 | 0 | tt | logic (Icarus) | | CI | met |
| flow_setup | worst setup slack of the routed sequencer, slow and fast corners, 5 % derate | at least 0 ns | 28.15 ns | worst of slow and fast | routed netlist, OpenROAD | | CI | met |
| flow_hold | worst hold slack of the routed sequencer, slow and fast corners, 5 % derate | at least 0 ns | 0.215 ns | worst of slow and fast | routed netlist, OpenROAD | | CI | met |
| flow_violations | routing DRC and antenna violations of the routed sequencer | at most 0 | 0 | one routed result | routed netlist, OpenROAD | | CI | met |
| model_gain | model's gain at 500 MHz against the transistors' transient gain | at most 1 dB | 0.0289 dB | tt | model, parameters from jw_core extracted, other leaves schematic | | CI | met |
| function_tt | transient gain of a 500 MHz tone after wake, whole circuit with the sequencer | at least 14 dB | 20.63 dB | tt | jw_core extracted, other leaves schematic | | CI | met |
| function | the same at every corner | at least 14 dB | 19.233 dB | ff_hot | jw_core extracted, other leaves schematic | | CI | met |
| stability | Edwards-Sinsky mu, least from 10 MHz to 10 GHz | at least 1 | 1.0029 | ff_hot | jw_core extracted, other leaves schematic | | CI | met |
| stability_kick | peak-to-peak at OUTI, Q and G5 1.8 to 2 us after a current kick, clamped and on | at most 1 mV | 0.51524 mV | ss_hot | jw_core extracted, other leaves schematic | | CI | met |
| iip3 (stretch) | IIP3 on the model, tones at 500 and 510 MHz | at least -10 dBm | -14.864 dBm | tt | model, parameters from jw_core extracted, other leaves schematic | | CI | unmet |
| nf_typ (stretch) | noise figure at tt, worst from 100 MHz to 1 GHz | at most 3.5 dB | 3.2648 dB | tt | jw_core extracted, other leaves schematic | yes | CI | met |

Rows of the project:

| row | figure | limit | worst | corner | source | .noise | run | status |
|---|---|---|---|---|---|---|---|---|
| ready_margin | READY against the settling of the tone at OUT, CNT = 10, on whole tone periods | at least 0 ns | 0 ns | tt | jw_core extracted, other leaves schematic | | CI | met |
| ready_margin_cnt0 | the same at CNT = 0, where the floor of 7 cycles sets the hold | at least 0 ns | 0 ns | tt | jw_core extracted, other leaves schematic | | CI | met |
| speedup_off | current through the bias's clamp speed-up switches, amplifier on | 0 to 1 uA | 7.2805e-10 to 0.1255 uA | ss_cold (least) | jw_core extracted, other leaves schematic | | CI | met |
| p1db | input P1dB of a 500 MHz tone available from the port | at least -34 dBm | -28.447 dBm | ss_cold | jw_core extracted, other leaves schematic | | CI | met |
| model_settle | model's settle time, shortest BIAS_EN to CLAMP hold that gives settled gain | at most 218.75 ns | 62.5 ns | tt | transistor wake runs, jw_core extracted, other leaves schematic | | CI | met |
| model_noise_reference | model's output noise at 500 MHz against .noise's | at most 0.5 dB | 0.0117 dB | tt | model against jw_core extracted, other leaves schematic | yes | CI | met |
| model_wake_timing | model's wake at CNT = 0 against the transistors' | at most 2 ns | 0.435 ns | tt | model against jw_core extracted, other leaves schematic | | CI | met |
| model_early | wake runs of the sweep where the model, given the same edges, disagrees on an early release or gives its gain more than one tone period before the transistors | at most 0 | 0 | tt | model against jw_core extracted, other leaves schematic | | CI | met |

The two rows with a range list the least and the greatest value, because signoff names the corner of
the least only. The per-corner figures of CI are these:

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| noise figure, worst 100 MHz to 1 GHz (dB) | 3.26 | 3.05 | 4.18 | 2.98 | 3.67 |
| gain, least (dB) | 18.74 | 17.98 | 17.79 | 19.87 | 17.97 |
| S11, worst (dB) | -9.96 | -10.15 | -10.13 | -9.81 | -8.40 |
| M1's share fall (dB) | 17.74 | 15.76 | 14.42 | 16.42 | 17.94 |
| M2's share fall (dB) | 2.84 | 2.51 | 2.47 | 3.11 | 3.68 |
| tone gain after wake (dB) | 20.63 | 20.50 | 20.37 | 21.26 | 19.23 |
| mu, least | 1.0049 | 1.0075 | 1.0075 | 1.0031 | 1.0029 |
| kick, peak-to-peak (mV) | 0.473 | 0.497 | 0.515 | 0.370 | 0.405 |
| READY margin at CNT = 0 (ns) | 0 | 0 | 0 | 0 | 0 |
| Iref after the supply ramp (uA) | 39.8 | 23.9 | 38.5 | 37.5 | 62.3 |

The noise figure, the share falls and the stretch noise figure come from .noise. With jw_core as a
schematic as well (`signoff sim signoff/jacana_wake.toml noise --schematic` on 61c3c55, the same circuit)
the noise figure is 3.18 dB at tt and 4.05 dB at ss_hot. Note the small margins of S11 at ff_hot
(0.40 dB), of the active power at tt (0.49 mW) and of mu near 10 MHz (1.0029 at ff_hot).

### Compression at every corner

Input P1dB of a 500 MHz tone, as power available from the 50 ohm port, from `signoff sim
signoff/jacana_wake.toml compression` at all five corners (signoff sim on the working tree of
1b2c606, 2026-12-23; jw_core extracted, other leaves schematic). The values agree with CI's p1db row.

| corner | small-signal gain, IN to OUT (dB) | input P1dB (dBm) |
|---|---|---|
| tt | 20.586 | -24.079 |
| ss_cold | 20.501 | -28.447 |
| ss_hot | 20.366 | -25.035 |
| ff_cold | 21.187 | -24.361 |
| ff_hot | 19.219 | -21.076 |

## Power and sleep current

With the amplifier on and settled the macro draws 21.511 mW at tt (CI), which is 11.95 mA at 1.8 V
(supply run of the model bench in CI). With BIAS_EN low it draws 0.175 uA at ff_hot (CI), most of it in
the jw_ctl buffers.

The sequencer's Off leakage is read from the routed netlist's power report with EN low, CLK stopped
low and every register cleared, on its own digital supply:

| corner of the Liberty files | Off leakage |
|---|---|
| ss, -40 C, 1.60 V (slow) | 0.031 nA |
| ff, 100 C, 1.95 V (fast) | 345 nA |

These come from the flow bench of CI on ffc9d86. The fast figure is
pessimistic, because the kit has no ff file at 85 C and 1.89 V, and leakage rises with both. In the
worst case the macro and its sequencer together draw about 0.52 uA in sleep, on two supplies.

## Area

The drawn core jw_core measures 95.8 x 30.3 um (2903 um2). The rest of the macro is not drawn, so its
area is an estimate:

| part | basis | area (um2) |
|---|---|---|
| jw_core | drawn | 2903 |
| MIM capacitors (jw_couple and jw_bias) | 26425 um2 of plate, times 1.2 | 31710 |
| transistors and resistors of jw_bias, jw_couple, jw_clamp and jw_ctl | 1522 um2 of footprint, times 3.7 | 5633 |
| total, without the routes between the leaves | | about 40 200 (0.040 mm2) |

The estimate was made from the leaf schematics `xschem/*.sch`. Each MIM's area is W x L x MF,
which sums to 26425 um2 (about 53 pF at 2.0 fF/um2), and the factor of 1.2 allows for the spacing of
the units and their plate contacts. Each transistor's footprint is its total width times (L +
0.29 um), the finger pitch of the drawn core, and each resistor's is its body width times its
length. The factor of 3.7 is the drawn core's own ratio of its area to the same footprint sum of its
schematic (2903 um2 against 792 um2), so it carries guard rings, wells, dummies and local wiring at the
density of the core. The MIM plates are assumed not to lie over any device.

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
line, which `scripts/model_bench.py` writes from transistor runs at the same corner. Its other
Verilog parameters are STEP_NS (sample step, 0.05 ns), NOISE (noise on or off) and SEED.

| parameter | meaning | taken from | value at tt |
|---|---|---|---|
| a1 | gain from IN to OUT at 500 MHz | ac bench | 10.675 V/V (20.567 dB) |
| a3 | small-signal third-order coefficient | twotone bench, IM3 below the tones at the two lowest levels that rise 2 dB per dB, with the sign from the products' phase | A3_VALUE |
| v_lim_v | output level of the soft limit | compression bench, the limit whose model loses 1 dB at the transistors' settled input P1dB | VLIM_VALUE |
| vn_in_v_rthz | added noise density referred to the IN pin, port excluded | noise bench (.noise) at 500 MHz | 0.4814 nV/rtHz |
| i_on_a | supply current, on | supply bench | 11.95 mA |
| i_off_a | supply current, BIAS_EN low | supply bench | 0.0015 uA |
| t_settle_ns | shortest hold from BIAS_EN to the fall of CLAMP that gives settled gain, in whole clock cycles | wake runs with holds of 1, 2, 7, 10 and 15 cycles | 62.5 ns |
| t_release_ns | from the fall of CLAMP until the tone is within 1 dB | the same wake runs | 2.0 ns |
| t_early_ns | from BIAS_EN until the tone is within 1 dB after an early release | the wake runs released early (the 1-cycle hold at tt) | 395.2 ns |

Every transistor run of the model bench has jw_core extracted and the other leaves as schematics.
The model bench at tt gave the following (CI on ffc9d86):

| figure | model | transistors | difference |
|---|---|---|---|
| gain of a -40 dBm tone at 500 MHz | 20.543 dB | 20.572 dB (transient) | 0.029 dB |
| IIP3, tones at 500 and 510 MHz | -14.86 dBm | not measured | stretch limit -10 dBm, unmet |
| output noise at 500 MHz, port at 290 K | 7.531 nV/rtHz | 7.521 nV/rtHz (.noise) | 0.012 dB |
| wake at CNT = 0 through jw_seq | 282.95 ns | 283.38 ns | 0.435 ns |
| settle time | 62.5 ns | | within the floor of 218.75 ns |
| release time | 2.0 ns | | |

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

These come from the flow bench of CI on ffc9d86.

## Figures not met

**IIP3 on the model (stretch).** The model reads -14.86 dBm against the stretch limit of -10 dBm. Its
third-order coefficient is the pure cubic fitted to the transistors' input P1dB, and for such a cubic
IIP3 lies 9.6 dB above P1dB. At tt the transistors compress at -24.1 dBm, so the model lands near
-14.5 dBm, and the two-tone run reads -14.86 dBm. The row therefore measures the amplifier's own
compression. Meeting -10 dBm would need an input P1dB near -19.6 dBm at tt, about 4.5 dB higher.
That is a change of the amplifier's headroom or current, and the active power has 0.49 mW left
against its 22 mW limit. A stretch row gates nothing. No two-tone run has been made on the
transistors, so their own IIP3 is not measured.

**Not measured.** The area of the whole macro (it is not drawn, see Area), the transistors' IIP3 and
the sequencer's leakage at exactly 85 C and 1.89 V.

## Plots

The curves below were made by `make plots` on 9a76256, 2026-12-23, with jw_core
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

The drawn core, with RD1 at the left, the interdigitated M2 and M3 row along the bottom, and the MQ
and M7 row at the top (`make layout-png`).

![jw_core schematic](jw_core_schematic.png)

The schematic of jw_core, the cell that the layout is checked against (`make schematic-png`,
from `xschem/jw_core.sch` as committed in a50d6e9).
