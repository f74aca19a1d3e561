# jw_bias: constant-gm bias

jw_bias makes the core's bias lines from one constant-gm beta multiplier, with its start-up branch,
power-down devices and filtered outputs, and holds the servo that sets M5's current.

## Reference

The beta multiplier has MA, four fingers of M1 (5/0.15), against MB, 64 copies of the same finger
(K = 16), with R_B (res_high_po 1.41 um wide and 10 um long, 2.6 kohm) under MB. Its pMOS mirror is
made of 8/1 um units that carry Iref/4 each, on line VP; nMOS units of 4/1 um on VQN sink Iref/4
each. Iref is read in R_B's body, the MB branch, which the start-up never feeds. Iref is 40.2 uA at
tt and 26.1 to 58.4 uA over the corners (startup bench, `signoff sim` on 711c6c8).

At about 10 uA a finger MA runs in weak inversion, so the pair's drop Iref R_B is close to
n UT ln K, 104 mV at tt, and an offset between MA and MB moves Iref by about its ratio to that drop.
Every core current is a multiple of Iref, and the noise figure at ss_hot rises about 0.016 dB for
each percent of current lost, which is why the pair is large and K is high. With one MA finger
against four MB fingers the pair's offset alone spread the supply current by 7.9 % (one sigma) at
ss_hot under the kit's mismatch, and the noise figure reached 4.63 dB; with this pair the spread is
3.6 % (scratch copies of the noise bench, `failures.md`). The weak-inversion pair also makes Iref
rise less from cold to hot than the old one did (23.9 to 62.3 uA over the corners, CI run on
1bda94b), so ss_cold gains current and ff_hot loses some.

## Lines

| line | made by | level at tt | filter |
|---|---|---|---|
| VB1 | a replica finger of M1 fed by 10 mirror units (2.5 Iref) | 0.81 V | 107 kohm into 2.1 pF |
| VBQ | one MQ finger (MRQ, 5/0.15) over one MQC finger (MRQC on VBP) at 7 Iref/4, with L = 1 um nMOS sinks | 0.78 V | none: GQ takes it through R_Q into C_Q in jw_couple |
| VBP | MPD, a 5/0.15 pfet diode, and R_P (res_high_po 0.35 x 4.9 um) at 10 Iref/4 | 0.25 V | 107 kohm into 1.6 pF to VDD |
| VB5 | eight stacks of an M5 finger over an M4 finger at 5 uA a finger | 1.39 V | 107 kohm into 1.6 pF |
| VBC | 8 mirror units (2 Iref) into MCR, a 2.5/0.15 nfet diode, over R_X | 1.32 V | 107 kohm into 1.6 pF |
| G7 | the servo's output | 0.36 V | CC 4.7 pF to VDD, and C7 (1.8 pF) through R7 |

The M1 current per finger is (number of VB1 mirror units / 4) x Iref; that ratio is the one to change.

The VBQ replica runs one MQ finger over one MQC finger, so it sees MQ's VSD in the core. With a
diode replica at about 1 V of VSD, MQ's short channel (L = 0.15 um) carried only 0.44 to 0.78 of the
replica's current over the corners; with the cascoded replica it carries 0.97 to 1.04 (`doc/jw_core_plan.md`).
VBQ has no filter of its own: C_Q and R_Q in jw_couple filter GQ, and a second filter in series made
GQ's DC path 0.9 to 1.6 us long.

MCR runs at MC's current per um of width, so VBC less MC's VGS puts the cascode's source X at the
drop across R_X (res_high_po 0.35 x 4.2 um). In a constant-gm bias Iref times a res_high_po tracks
the overdrive of the core's devices, so X follows M2's VDSsat: 0.36 V at tt and 0.25 to 0.47 V over
the corners (ac bench, `signoff sim` on 501b2fd). At ss_cold M2 keeps 0.17 V above its VDSsat and MC has 0.58 V of VDS for Q's
downward swing; at ff_hot, where X is highest, MC keeps 0.34 V of VDS against a VDSsat of 0.23 V
(operating points of the schematic).

## M5's current and the servo on M7

M5's current is set by its own reference. MR5R, one M5 finger (5.5/0.45) with its gate on VB5 (the
DC level of G5), carries 7 VQN units, so its source VR sits one VGS5 below G5 at 7 Iref/4. A pMOS
pair (40/0.25, its body on its common source) with an nMOS mirror load (16/1) compares OUTI with VR and
drives G7, M7's gate, so that OUTI settles at VR and each of M5's nine fingers carries the replica's
current. M4 and M7 no longer decide M5's current between them, so a few mV between the sources of
M4 and M2 move it by a few percent only. OUTI high raises G7 and lowers M7's current.

CC (4.7 pF from G7 to VDD, with C7 of 1.8 pF through R7, about 6.5 pF in all) sets the loop's dominant pole. The loop's unity gain lies at a few MHz,
two decades below the band, and the pair's noise at G7 is half what a 3.2 pF capacitor gave (at
100 MHz, 3.60 dB against 3.75 dB of noise figure at ff_hot, on the schematic in scratch runs made
while sizing).

While CLAMP is high sixteen more tail units join the pair's two through MSET, so that the amplifier pulls
G7 down from VDD within the clamp. They leave when CLAMP falls.

## Bypass while clamped

Each filter resistor is bypassed by a transmission gate (10/0.15 nMOS and pMOS) while CLAMP is high,
so the lines slew back within the clamp after power-down. While CLAMP is high a second VBQ replica,
with its own cascode and 10 um switches, and a five-fold VB5 stack are switched in at the same
current per finger, which speeds the lines without moving their levels by more than about 1.5 mV.

## Start-up and power-down

The start-up node is precharged high in power-down; the injector feeds only the mirror's gate line
and is in series with an nMOS gated by EN, so it draws nothing while off. The detector MSS is 4 um
wide, because MA's VN sits 60 mV lower than with one MA finger, and at 1 um SX stayed at 0.54 V at
ff_cold with the injector still on. Once the loop runs, the
start-up leg draws 0.23 to 0.44 uA over the corners (startup bench, `signoff sim` on 711c6c8). With
EN low VB1, VB5 and VBC are pulled to VSS, and VBP, G7 and VR to VDD. VBQ is pulled to VDD (MUQ),
and GQ follows it through the R_Q bypass, which is closed because CLAMP is high in power-down
(through R_Q alone if CLAMP is held low). MQ is then off by its gate and MQC by VBP, so two devices
in series hold the Q stack off. The servo's mirror load has a footer (MELF, 2/0.15) that opens in
power-down: with G7 at VDD the drain of MEB forward-biases the pair's well, and without the footer
65 uA ran from G7 through the pair to VSS. The footer is 2 um wide, because at 10 um its VDS was so
small that the model gave a noise density of nan at ff_cold.

In power-down the macro draws 0.50 uA at ff_hot and at most 13 nA at the other corners (supply
bench, `signoff sim` on 711c6c8). With VBQ held at VSS, so that MQC alone held the stack off, the
macro drew 3.93 uA at ff_hot.

## Wake of VBQ

The replica charges VBQ from below, where MRQ has its full VSG and drives C_Q hard. From VDD the
sinks alone would have to discharge C_Q, at 7 Iref/4 and as much again from the twin while
clamped, so GQ and VBQ are first brought down. When BIAS_EN rises, jw_ctl gives a wake pulse (WK),
and MTQS in jw_couple shorts C_Q for as long as it lasts. GQ, and VBQ through the closed bypass,
fall to S2's power-down level (about 0.3 V), below their operating level at every corner. The
charge of C_Q stays between its plates, so S2 is not kicked. WK is the NOR of ENB and EN delayed
through R_W (res_high_po, 60 kohm) into C_W (0.2 pF MIM), so its width follows poly and MIM rather
than device drive, and it never rises in power-down or when BIAS_EN falls. On a supply ramp every
node starts at VSS, so no pulse is needed. The pulse reaches VBQ only through the bypass, so CLAMP
must be high when BIAS_EN rises, as the sequencer drives it.

| corner | WK width | GQ when WK falls | S2 before WK, when WK falls | GQ at operating point |
|---|---|---|---|---|
| ss_cold | 15.9 ns | 0.37 V | 0.29 V, 0.37 V | 0.56 V |
| ff_hot | 9.5 ns | 0.38 V | 0.28 V, 0.37 V | 0.98 V |

The figures come from copies of the wake bench at CNT 10 that save these nodes. On the present
circuit the shortest clamp hold that settles is 6 cycles at ss_cold and at most 4 at ss_hot
(`make wake-sweep` on 513ae9e, jw_core extracted, `doc/jw_seq.md`), so the sequencer's floor of 7
cycles leaves one cycle at ss_cold.

Pulling VBQ to VSS instead (an nMOS on VBQ driven by WK) pushed S2 down by about 0.3 V through C_Q,
and the core had to recharge C_S from the Q stack while VBP was still falling. On the circuit of
that time the shortest clamp hold that settles at ss_cold rose from 5 to 6 cycles
(`doc/failures.md`).

## Current

The bias draws about 0.5 mA at tt (operating point of the schematic). While clamped the speed-up branches roughly double it.
