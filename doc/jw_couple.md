# jw_couple: coupling network

jw_couple holds the coupling capacitors and the DC paths of the core's gates. Every MIM is
cap_mim_m3_1 in 30 x 30 um units (1.82 pF each, 2.0 fF/um2 at tt), and each carries a labelled
bottom-plate estimate (12 aF/um2 plus fringe) on the node that can take it.

| element | value | between | reason |
|---|---|---|---|
| C_S | 16 units, 28.8 pF | IN, S2 | S2 keeps 0.92 of IN at 100 MHz against RF's Miller part at RF = 2.1 kohm |
| C_T | 2 units, 3.6 pF | P, S3 | about 25 times M3's gate load |
| R_T | res_high_po 0.35 um x 18.3 um, 20 kohm | S2, S3 | S3 takes S2's DC, so M2 and M3 share one VGS |
| C5 | 3 units, 5.4 pF | Q, G5 | drives the bootstrapped gate of M5 |
| R5 | 20 kohm | VB5, G5 | G5 takes VB5 |
| MT5N, MT5P | 10/0.15 each | VB5, G5 | transmission gate across R5, closed while CLAMP is high |
| MTFN, MTFP | 10/0.15 each | Q, S2 | transmission gate across RF, closed while CLAMP is high |
| MTTN | 4/0.15 | S2, S3 | nMOS switch across R_T, closed while CLAMP is high |
| C_OUT | 6 units, 10.9 pF | OUTI, OUT | 0.4 dB droop at 100 MHz into 500 ohm |
| C7 | 1 unit, 1.8 pF | S2, G7A | drives M7's gate from S2, so M7 joins M4 as the pMOS half of the second pair |
| R7 | res_high_po 0.35 um x 18.3 um, 20 kohm | G7, G7A | G7A takes the servo's G7; with C7 it is part of the servo's compensation |
| MT7N, MT7P | 4/0.15 each | G7, G7A | transmission gate across R7, closed while CLAMP is high |
| C_Q | 3 units, 5.4 pF | S2, GQ | drives MQ's gate, 16 times its gate load; bottom plate on GQ |
| R_Q | res_high_po 0.35 um x 18.3 um, 20 kohm | VBQ, GQ | GQ takes VBQ, 108 ns into C_Q |
| MTQN, MTQP | 10/0.15 each | VBQ, GQ | transmission gate across R_Q, closed while CLAMP is high |
| MTQS | 5/0.15 | GQ, S2 | shorts C_Q during the wake pulse WK from jw_ctl |
| C_Q1, C_Q2 | 8 x 8 um (0.13 pF), 10 x 10 um (0.2 pF) | Q, QG, VSS | tap of a third of Q's swing at MQD's gate |
| R_QG | res_high_po 0.35 um x 183 um, 200 kohm | Q, QG | QG takes Q's DC, 80 ns into the tap |
| MTGN, MTGP | 2/0.15 each | Q, QG | transmission gate across R_QG, closed while CLAMP is high |

The bottom plates sit on IN (0.25 pF estimate), P, G5, G7A, GQ and OUT.

## Settling after power-down

Five DC paths of the amplifier are slow RC products, GQ and QG (above) among them: S2 takes Q's level through RF (2.1 kohm at tt) into C_S, about 60 ns (the RC product at tt); S3 takes S2's through R_T into C_T, about
90 ns; G5 takes VB5's through R5 into C5, about 110 ns. While CLAMP is high a transmission gate closes
across each resistor, so that S2 and S3 reach their levels in a few ns and G5 follows the bypassed
VB5 line. RF and R_T carry no DC current, so opening the gates moves no operating point. The switch
across R_T is 4 um wide, because S3 is the node whose capacitance costs the most noise figure at
1 GHz (about 0.37 dB for 50 fF at ss_hot); it adds a few fF there.

In power-down GQ sits at VDD, taken from VBQ through MTQP, so MQ is off by its gate. When BIAS_EN
rises MTQS shorts C_Q for the wake pulse (10 to 16 ns), so GQ falls to S2's level of about 0.3 V
and the replica then charges it from below through the bypass (`doc/jw_bias.md`). Shorting C_Q
keeps its charge off S2, where pulling GQ to VSS pushed S2 down by about 0.3 V.

On the first cut, which had no gates across RF and R_T, a -40 dBm tone at CNT 10 was still more than 1 dB low 96 ns
after READY at ss_cold: the clamp opened while S2 and S3 were still charging, and the operating
point then moved through RF and C_S. With them, counts of 5 and more settle before READY at both
slow corners (`make wake-sweep`, see `doc/jw_seq.md`).
