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

## Noise margin for the drawn core

The plan's budget before drawing was 4.2 dB at ss_hot on the schematic, with the P and S3 estimates
taken from the core's floorplan, because the first cut's 4.33 dB left 0.17 dB for the drawn wiring.
"Scratch runs" below are runs of the noise bench on copies of the netlists, made while sizing and not
kept.

| attempt | design | NF at ss_hot, 1 GHz | cause, or result |
|---|---|---|---|
| 1 | VBC line and the M5 servo, RF and R_T bypassed, M5 reference of 8 units, X near 0.26 V, CC 3.2 pF, first-cut core | 4.22 dB, schematic (scratch runs) | the lower X cost 0.4 dB of gain; the gates and the servo's noise took back what the stronger M5 gave |
| 2 | M5 reference of 7 units, X near 0.31 V, CC 6.5 pF, MQ 54, M3 12, M4 46 fingers | 4.10 dB, schematic (signoff sim on 1036598 before the core was extracted); 4.23 dB with the core extracted and one-end-fed rails of 0.4 and 0.25 ohm | the rail estimate alone cost 0.08 dB: the signal currents of M2 and M4 return through it |
| 3 | as 2 with RD1 at 9.0 um (575 ohm) and 13 M3 fingers | 4.10 dB, schematic (scratch runs) | no better; S11 at ff_hot improved to -9.2 dB; not kept |
| 4 | as 2 with the core's rails doubled in metal4 and fed at both ends (0.05 and 0.04 ohm) | 4.16 dB extracted (signoff sim on e97ea37) | kept |

With the floorplan's estimates on the schematic (P 16 fF, S3 11 fF) and the rails of attempt 4, the
schematic reads 4.15 dB at ss_hot (scratch run). The wider mirror load that the review's W1 asked for
then added 0.02 dB: 4.17 dB on the schematic with the floorplan's estimates (scratch run) and
4.18 dB with the core extracted (the sign-off run in the README). The 4.2 dB budget is met both ways.

## Output

**Compression read as -40 dBm.** The first cut's wake bench drove 63.25 mV peak open circuit, which is
-20 dBm available from 50 ohm, not -40 dBm (P = Vpk^2 / (8 Rs)). Its transient gain of 14.1 dB at
ss_cold and 16.5 dB at tt (sign-off run on 8799eff) was compression at -20 dBm, and the two fixes
tried then (more current in M5, a larger diode at Q) were aimed at it. The benches now drive
6.325 mV and print the amplitude at IN. A compression bench gives input P1dB at every corner; on the
first cut it was -26.0 dBm at tt and -30.9 dBm at ss_cold (signoff sim on 10bb36e). The swing at Q
reached the cascode's source X, which sat at 0.42 to 0.50 V because MC's gate shared VB5. With MC on
its own line VBC, X sits near 0.36 V at tt and P1dB rose to -24.0 dBm at tt and -28.3 dBm at ss_cold
(signoff sim on 1036598, jw_core extracted).

## Wake

**Slow tail after the clamp at -40 dBm.** At -40 dBm the first cut's tone at CNT 10 was still more
than 1 dB low 96 ns after READY at ss_cold (wake sweep on bb444a6); at -20 dBm compression had
hidden this. S2 takes its DC level from Q through RF into C_S
(150 to 180 ns) and S3 from S2 through R_T into C_T (about 90 ns), and neither had settled when the
clamp opened. Transmission gates across RF and R_T, closed while CLAMP is high, fix it: counts of 5
and more now settle before READY at ss_cold and ss_hot (`doc/jw_seq.md`). A floor of 14 cycles in
the sequencer had been chosen on the first cut, which pushed every wake past 500 ns; the floor is now
7.

**M7's gate tied to VBQ while clamped.** The servo's first plan tied G7 to VBQ while CLAMP was high,
to spare the amplifier the slew from VDD. The amplifier then drove its tail current into the VBQ line
and the clamped state became a positive loop through VBQ, MQ and M4 (design review V1, V2). The tie
was removed; six more tail units join while CLAMP is high instead.

## Bias

**Sleep current through the servo's pair.** With G7 pulled to VDD in power-down, the drain of MEB
forward-biased the pair's well (its body is the pair's common source), and 65 uA ran from G7 through
MEA and the mirror load to VSS at tt. A footer under the mirror load, off in power-down, removed the
path: 0.18 uA at ff_hot (supply bench).

**Noise of nan from the footer.** At 10/0.15 um the footer's VDS was very small, and the kit's model gave
a noise density of nan at ff_cold, so the noise script refused the run. At 2/0.15 um it is finite.


**VB5 above the supply.** A replica stack of one M5 finger over one M4 finger at the core's current
densities gave 1.69 V at tt and 1.79 V at ss_cold, above the 1.71 V supply, because of the body
effect on the upper device. Eight parallel stacks at 5 uA a finger give 1.39 V at tt and 1.48 V at
ss_cold (bias-block runs outside CI).

**Slow G5 after the clamp.** Without a bypass across R5, C5 charged through 20 kohm after the clamp
opened and the gain stayed 0.6 to 0.9 dB low at ss for about 0.7 us (bias-block runs outside CI). R5
now has a transmission-gate bypass driven by CLP and CLPB.

**Wake slowed by a kick into S2.** With VBQ and GQ at VDD in power-down, so that MQ is off as well as
MQC, the first cut pulled VBQ to VSS during the wake pulse with a 10/0.15 nMOS, and GQ followed
through the bypass. The 1.7 V step of GQ pushed S2 from 0.29 V to about 0 through C_Q, and the
Q stack had to recharge C_S while VBP was still falling. The sleep current met its budget (0.36 uA
at ff_hot), but in the wake sweep at ss_cold a hold of 5 cycles missed by one tone period (2 ns) and
a hold of 4 by 196 ns, against 0 and 42 ns before, so the floor of 7 cycles kept one cycle of margin
instead of two (`make wake-sweep`, COUNTS 3 4 5 and 6). The pulse now shorts C_Q instead (MTQS in
jw_couple), so GQ falls to S2's level with no kick.

## Benches

**Source noise at 290 K through `dtemp`.** An expression `dtemp={16.85-temper}` on the port resistor
made it noiseless in ngspice 45 (the output noise read 0). The port resistor is now noiseless and the
noise script adds 4kT0Rs from the gain that the input-referred and output densities imply.

**Wake margin read on Q.** Reading the settling of the tone on Q, which no clamp holds, gave a margin
of -0.02 ns: while CLAMP is high the R5 bypass ties G5 to VB5, so C5 loads Q and the tone at Q steps
when the clamp opens. The margin is now read at OUT on whole tone periods from READY.

**Sign-off past its time limit.** Two clean-clone runs of `.ci/run` on 8 cores ended in ERROR: the
model bench, one command that ran five wake transients, ac, noise, supply, a compression sweep and a
two-tone run, passed signoff's 30-minute limit for a command, so its seven rows gave no value and
jw_core's configuration never ran (352 CPU minutes before it stopped). Each bench had grown on its
own: nine 400 ns compression levels at 20 ps, 1.3 us wake runs at 20 ps, a 4 us kick run at 50 ps,
and the model's and sequencer's wake runs repeated for every fault. The model bench is now two
benches, the long decks are cut where their figures hold (`doc/benches.md`), the sequencer's faults
run its own testbenches, and `.ci/run` prints every bench's time.

## Model

**Early release counted on a rounding.** The model bench's first early-release check compared the
settled time of each transistor wake run with READY plus one tone period exactly. The CNT = 15 run
settled exactly one period after READY, read 1.4e-21 s late, and was counted as a miss (model bench
at tt on the working tree of 1b2c606). The settle time and the early-release check now share one
comparison with 1 ps of allowance, because settled times fall on whole tone periods from READY.

**Noise density that wandered with the seed.** Read over 450 to 550 MHz, the Welch estimate of a
white sequence of 2^20 samples spread from -3.3 % to +0.6 % over eight seeds (`psd_at` on NumPy
sequences). The model's noise is white, so the bench reads it over 300 to 700 MHz, where the spread
is within 1 %.

**Planted faults that the bench could not measure.** The model fault was chosen among four slips in
jw_bias (model bench at tt on copies of the working tree). With the VB1 or the VB5 filter bypass
driven by the wrong polarity, the tone had not settled at the end of the 1 us CNT = 15 run, so the
bench stopped with no figure, and a crash is no catch. With the servo's speed-up switch MSET on the
wrong polarity the settle time read 218.75 ns, exactly the floor, which meets the row. With the VBQ
bypass on the wrong polarity it reads 552.75 ns, and that slip is the planted fault.

**Gain too early after an early release.** The first model gave its gain after an early release at
BIAS_EN plus the settle and release times, 127 ns after EN for a one-cycle hold at tt, where the
transistors settle 458 ns after EN, because the bias then settles through its filters (found in the
review of the model's plan, M3). The model now holds its output at 0 until t_early, the longest
BIAS_EN-to-settled time among the holds released early (395 ns at tt, CI on ffc9d86).

**Sequencer fault stopped in the sweep build.** With the planted fault seq_floor_off_by_one applied,
the sequencer copy with its floor at 1 compared CNT with 0, Verilator's lint warning was fatal, and
the sequencer's bench stopped before its first run, so the fault was not caught (CI on b5a8548). The
sweep copy is now built with lint warnings not fatal; the library as built keeps them fatal.

## Current-reuse core

The current-reuse core (`doc/jw_core_plan.md`) took four recorded attempts on the schematic. It
beats the drawn core of the specification's sign-off on power and IIP3 with every locked row met,
so it replaced it. Its own budgets for gain, noise at ss_hot, input P1dB and IIP3 at ss_cold are
not all met. Figures name their runs in the plan; "scratch" runs were copies of a bench made while
sizing and not kept.

| attempt | design | figure | cause |
|---|---|---|---|
| 1 | first cut: MQ and MQC 70 x 5/0.15 on GQ from S2, MQD 20 fingers on a capacitive tap of Q, M2 43, M4 44 | IIP3 -19.69 dBm at ss_cold, power 30.06 mW at ff_hot, gain least 16.62 dB at ss_cold (schematic) | MQ's replica was a diode at about 1 V of VSD while MQ sat at 0.3 to 0.55 V, so at L = 0.15 um MQ carried 0.44 to 0.78 of the replica's current over the corners; a wake released 180 ns after EN settled late because GQ's DC came through a 117 kohm filter (review H1 to H3) |
| 2 | replica cascoded by an MQC finger on VBP, VBQ's filter removed, MQ and MQC 66 fingers | wake at CNT = 0 at ss_cold 465 ns with READY 182 ns early (schematic) | VBQ fell from VDD only behind VBP at the release; the servo drove G7 to 1.43 V while OUTI was held, then slewed for 600 ns |
| 3 | VBQ and G7 to VSS in power-down, MQD 16, M4 46 | sleep current 32 uA at ff_hot (scratch) | M7 held OUTI at VDD, M4 and MQC leaked |
| 4 | G7 to VDD in power-down, 16 clamp tail units in the servo, MQ and MQC 62, MQD 18, M4 50, wider VBQ speed-up switches | every locked row met at every corner; IIP3 -18.57 dBm at ss_cold, P1dB -24.62 dBm at ss_cold, NF 4.21 dB at ss_hot, gain 0.2 to 0.4 dB under the old core's (schematic) | IIP3 at ss_cold is set by the stack's low current there (5.5 mA supply); more MQD fingers cost the M2 share fall at ss_hot, which sits 0.09 dB above its 2 dB row |

With the core extracted (`signoff sim` on commit d4938cf) IIP3 reads -18.39 dBm at ss_cold, so the
project row at -18 dBm stays open with that figure. No attempt was made at the input P1dB budget of
-20 dBm, which every corner misses by 1.8 to 4.6 dB on the schematic.

## Match behind the pad

The match behind the kit's minimum-ESD pad took three recorded attempts before the one kept. The
figures are scratch runs of the ac, noise and pad benches on copies of the schematic netlists, made
while sizing and not kept; their S11 behind the pad reads about 0.2 dB better than the extracted
core's.

| attempt | design | figure | cause |
|---|---|---|---|
| 1 | RF 14 um (3.6 kohm) | S11 behind the pad -8.26 dB at ff_hot | too little margin for the extracted core |
| 2 | RF 10 um (2.6 kohm) | S11 behind the pad -8.93 dB at ff_hot; NF 3.57 dB at tt, 4.23 dB at ff_hot, both at 100 MHz | the input resistance at 100 MHz fell towards 50 ohm, so the port's voltage gain fell and M4's noise counted for more |
| 3 | RF 10 um with RD1 8.6 or 7.8 um | S11 behind the pad -9.20 and -9.38 dB at ff_hot; NF 4.44 and 4.62 dB at ff_hot | M1's null moved with RD1, and the real part rose little |
| 4 | RF 10 um, C_S 16 units (28.8 pF) | S11 behind the pad -8.72 dB at ff_hot; NF 3.42 dB at tt | kept: with jw_core extracted -8.37 dB at ff_hot |

RF at 7 um gave -9.81 dB behind the pad at ff_hot but 4.55 dB of NF there, read with one diode pair
at IN, so that length was not pursued.

With M7 driven from S2 (next section), attempt 4 read -7.74 dB behind the pad at ff_hot with the core
extracted, so RF went to 8 um (2.1 kohm): -8.16 dB behind the pad, NF 4.10 dB at ss_hot (CI run on
826cb49). C7 at 1.2 pF with RF at 10 um read -7.78 dB (signoff sim, scratch) and was not kept.

## Output stage and input P1dB

The settled input P1dB misses the plan's -20 dBm at four corners (-23.35 dBm at ss_cold, CI run on
826cb49, with RF at 8 um and attempt 7's stage); the project row stays open. The output stage compresses
first, because M5 cuts off at the trough of OUTI (`doc/jw_core.md`). Figures are from scratch copies
of the compression, noise, ac and supply decks of `signoff sim ... --schematic`, made while sizing
and not kept, unless a commit is named.

| attempt | design | figure | cause |
|---|---|---|---|
| 1 | M5 13 fingers at its own density, M7 on G7 | P1dB -22.41 dBm at tt, -25.23 at ss_cold (-22.57 and -25.27 before) | M4 still leaves saturation at the trough at tt, and M5's 44 % more current is not enough at ss_cold |
| 2 | M5 13, M7 5/0.3 with its gate AC-coupled from S2 | P1dB -21.45 dBm at tt, -23.88 at ss_cold; M2 share fall 1.41 dB at ss_hot | gm5 rose by 44 %, and the fall is 20 log10(1 + gm4 / (gm5 A')) |
| 3 | M5 9, M7 5/0.15 from S2 | P1dB -22.33 dBm at tt, -24.83 at ss_cold; fall 2.56 dB at ss_hot; sleep 6.16 uA at ff_hot (signoff sim on 099b7b1) | M7's off leakage at L = 0.15 um; the servo settled G7 at 0.78 V, where its offset took 12 % of M5's current |
| 4 | M5 11, M7 5/0.15 from S2 | fall 1.97 dB at ss_hot | each M5 finger costs about 0.3 dB of the fall |
| 5 | M5 9, M7 5/0.2 from S2 | P1dB -24.24 to -20.93 dBm, fall 2.44 dB at ss_hot, S11 -8.16 dB at ff_hot (signoff sim on 11325d8) | the drawn M7 row straps only the top gate pads, and at L under 0.26 um the pads alternate, so LVS failed; wake_cnt0 at ss_cold gave no value, because the tone at OUT still rose 0.9 dB from 550 to 1050 ns |
| 6 | M5 9, M7 5/0.3 from S2, C7 5.4 pF, R7 20 kohm | P1dB -24.07 to -21.05 dBm; wake_cnt0 at ss_cold gave no value, the tone still rising (signoff sim on ec1857a) | through R7 the servo drove CC and C7 together, 12 pF, so G7 was still 0.12 V high at the end of the 1.1 us run at ss_cold, and M7's gm, now part of the gain, followed it |
| 7 | as 6 with C7 1.8 pF and CC 4.7 pF | see `doc/jw_core.md` | kept as the first cut |

A VB5 raised by fewer MR4 fingers, to lift OUTI for M4, moved it by only 28 mV at tt with 5 of the 8
fingers (operating points, scratch), so it was not pursued. R7 at 5 kohm left the drift of attempt 5
at ss_cold as it was (wake_cnt0, scratch).

## Gain-step mode

The low-gain mode took five tries before the network of `doc/gain_step_plan.md`. Figures are from
scratch copies of the ac, pad, noise and compression decks of `signoff sim ... --schematic` on badd150,
with ideal resistors and capacitors for the shunts in tries 1 to 4, made while sizing and not kept.

| try | design | figure | cause |
|---|---|---|---|
| 1 | 40 ohm from OUT to VSS | low-gain P1dB -23.6 dBm at tt, -26.4 at ss_cold, worse than high gain | with OUTI held low, the follower M5 must deliver the swing of G5 as current, and it cuts off sooner |
| 2 | 150 ohm at Q through 20 pF, and OUT shunt | S11 behind the minimum-ESD pad -7.21 dB at ff_hot | Q's smaller swing takes RF's Miller conductance from the input |
| 3 | as 2 with 2.1 kohm across RF | P1dB -22.7 dBm at ss_cold | M3's gate still swings 8 times IN; its rectified current pulls Q and S2 down 20 mV at -20 dBm, and M4's current with S2 |
| 4 | M3's drains to Q through 500 ohm, 100 pF to VSS | P1dB -21.3 dBm at ss_cold | the same rectified current, now drawn through 500 ohm |
| 5 | M3 off with a replica at X, real switches, SA 2 x 5/0.15 | high gain 0.33 dB lower at tt, S11 behind the pad 0.17 dB worse at ff_hot | X3 sat behind 150 ohm, so M3's path lagged; SA went to 8 x 5/0.15 |

Two sizing traps came up on the way. A switch across Q and S2 (both at 0.8 V) needs a transmission
gate, which read 364 ohm at tt and 1.7 kohm at ss_cold for 2 x 5/0.15 a side, so the feedback path is
AC-coupled and switched at 0 V. The kit's res_high_po subcircuit ignores `mult` and `m`, so two
resistors in parallel are two instances; the first output shunt read 130 ohm for a planned 65 ohm.
An output shunt made of the switch alone (8 x 5/0.15 nfet) gave a step from 11.0 dB at ff_hot to 15.4
dB at ff_cold, because its on-resistance falls with temperature; poly now sets the shunt.

With jw_core extracted, low gain first drew 0.04 % more than high gain at every corner (16.477 against
16.471 mW at tt, `signoff sim ... supply` on the merge of the X3 layout), so the row power_lo failed.
M3 in the extraction has shared diffusion and no diffusion resistance, while the replica M3R carried
the schematic's per-finger drain and source resistance, so M3R drew a little less than M3 and Q rose
by 0.06 mV, with M4's current after it. M3R now carries M3's extracted diffusion (shared, no series
resistance): low gain draws 0.08 % less at tt, and Q sits 0.24 mV lower.

## Noise figure under mismatch

The noise figure met 4.5 dB at every corner without mismatch (4.37 dB at ss_hot), but not with the
kit's mismatch at ss_hot: samples 1 to 20 read 4.16 to 4.63 dB, and six of them missed (row
nf_mismatch_corners, `signoff sim signoff/jacana_wake.toml noise --samples 20` on 6827209). The
locked mismatch row runs at tt, where the nominal margin is 1.1 dB, so the sign-off did not show
it. The noise figure follows the core's currents (about 0.016 dB per percent of supply current at
ss_hot), and every current is a multiple of Iref.

The spread was split in scratch copies of the noise bench at ss_hot, each keeping the mismatch of
one group of devices and setting every other device's `mult` to 1e12, which removes its mismatch
term without changing the order of the random draws:

| devices with mismatch | noise figure, one sigma (dB) | supply current, one sigma |
|---|---|---|
| every device | 0.137 | 8.4 % |
| MA and MB | 0.133 | 7.9 % |
| VBQ line (MPQ1, MQD1, MNQ, MRQ, MRQC) | 0.070 | 4.1 % |
| the reference's pMOS mirror (MPA, MPB) | 0.027 | 1.6 % |
| R_B | 0.014 | 0.8 % |
| jw_core | 0.012 | 0.5 % |
| the servo | 0.008 | 0.05 % |
| VB1 line | 0.004 | 0.3 % |

With no mismatch in the reference or the VBQ line the worst sample still read 4.41 dB, so the pair
had to fall to a fraction of its share. Each attempt below had R_B set so that Iref was 40 uA at
ss_hot (38.3 uA before), and ran the 20 samples at ss_hot in scratch copies of the noise bench.

| attempt | pair | worst NF at ss_hot | samples over 4.5 dB | supply current, one sigma | cause, or result |
|---|---|---|---|---|---|
| 1 | 4 MA, 16 MB (K = 4), R_B 4.54 um | 4.52 dB | 1 | 5.4 % | the offset halves, but the pair's drop Iref R_B stays near n UT ln 4 |
| 2 | 4 MA, 32 MB (K = 8), R_B 7.32 um | 4.43 dB | 0 | 3.6 % | met |
| 3 | 2 MA, 32 MB (K = 16), R_B 10.45 um | 4.45 dB | 0 | 3.1 % | met; MA's two fingers carry most of the offset |
| 4 | 8 MA, 64 MB (K = 8), R_B 7.08 um | not run | not run | not run | at ff_cold the start-up stayed on and Iref read 69 uA |
| 5 | 4 MA, 64 MB (K = 16), R_B 10 um | 4.39 dB | 0 | 3.6 % | kept |

In attempt 5 the start-up's detector MSS (1/0.5 um) held SX at 0.54 V at ff_cold, with 38 nA still
in the injector, because MA's VN sits about 60 mV lower than before. At 4 um SX reads under 11 mV at
every corner and sample (scratch runs). Making the VBQ line's first mirror four times larger as well (MPQ1 and
MQD1 four units each) lowered the worst sample at ss_hot only to 4.385 dB and raised the noise
figure at ff_hot by 0.02 to 0.04 dB through MQD's noise, so it was not kept.

With the new pair and jw_core extracted the samples read 4.18 to 4.40 dB at ss_hot and 2.89 to
4.40 dB over the five corners (`signoff sim signoff/jacana_wake.toml noise --samples 20` on 711c6c8).
