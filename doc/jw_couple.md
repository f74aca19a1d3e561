# jw_couple: coupling network

jw_couple holds the coupling capacitors and the DC paths of the core's gates. Every MIM is
cap_mim_m3_1 in 30 x 30 um units (1.82 pF each, 2.0 fF/um2 at tt), and each carries a labelled
bottom-plate estimate (12 aF/um2 plus fringe) on the node that can take it.

| element | value | between | reason |
|---|---|---|---|
| C_S | 11 units, 20 pF | IN, S2 | with the Miller part of RF (about 350 ohm) the corner sits near 20 MHz |
| C_T | 2 units, 3.6 pF | P, S3 | about 25 times M3's gate load |
| R_T | res_high_po 0.35 um x 18.3 um, 20 kohm | S2, S3 | S3 takes S2's DC, so M2 and M3 share one VGS |
| C5 | 3 units, 5.4 pF | Q, G5 | drives the bootstrapped gate of M5 |
| R5 | 20 kohm | VB5, G5 | G5 takes VB5 |
| MT5N, MT5P | 10/0.15 each | VB5, G5 | transmission gate across R5, closed while CLAMP is high |
| C_OUT | 6 units, 10.9 pF | OUTI, OUT | 0.4 dB droop at 100 MHz into 500 ohm |

The bottom plates sit on IN (0.17 pF estimate), P, G5 and OUT. Without the bypass across R5, C5
charged through 20 kohm after the clamp opened, and the gain at ss_cold and ss_hot stayed 0.6 to
0.9 dB low for about 0.7 us (bias-block runs outside CI).
