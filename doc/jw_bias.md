# jw_bias: constant-gm bias

jw_bias makes the three bias lines of the core from one constant-gm beta multiplier, with its start-up
branch, power-down devices and filtered outputs.

## Reference

The beta multiplier has MA, one finger of M1 (5/0.15), against MB, four copies of the same finger,
with R_B (res_high_po 1.41 um wide, 1.54 kohm) under MB. Its pMOS mirror is made of 8/1 um units that
carry Iref/4 each. Iref is read in MB1 to MB4, which the start-up never feeds. Iref is 39.8 uA at tt
and 23.9 to 62.3 uA over the corners (startup bench, sign-off run on e0dc709).

## Lines

| line | made by | level at tt | filter |
|---|---|---|---|
| VB1 | a replica finger of M1 fed by 10 mirror units (2.5 Iref) | 0.81 V | 107 kohm into 2.1 pF |
| VBQ | a pMOS replica finger (5/0.5) with an L = 1 um nMOS sink | 0.39 V | 107 kohm into 1.6 pF to VDD |
| VB5 | eight stacks of an M5 finger over an M4 finger at 5 uA a finger | 1.39 V | 107 kohm into 1.6 pF |

The M1 current per finger is (number of VB1 mirror units / 4) x Iref; that ratio is the one to change.
VB5 also biases the cascode MC of the core.

Each filter resistor is bypassed by a transmission gate (10/0.15 nMOS and pMOS) while CLAMP is high,
so the lines slew back within the clamp count after power-down. While CLAMP is high a second VBQ
replica and a five-fold VB5 stack are switched in at the same current per finger, which speeds the
lines without moving their levels by more than about 1.3 mV.

## Start-up and power-down

The start-up node is precharged high in power-down; the injector feeds only the mirror's gate line
and is in series with an nMOS gated by EN, so it draws nothing while off. Once the loop runs, the
start-up leg draws 0.23 to 0.44 uA over the corners (startup bench). With EN low VB1 and VB5 are
pulled to VSS and VBQ to VDD. The whole macro then draws 0.17 uA at ff_hot (supply bench).

## Current

The bias draws about 0.29 mA at tt and 0.47 mA at ff_hot, where the constant-gm loop raises Iref to
62 uA (bias-block runs outside CI). While clamped the speed-up branches roughly double it.
