# jw_step: the gain-step switches

GAIN_LO high lowers the gain at 500 MHz by about 12 dB and leaves the input matched. jw_step holds the
switches. GL and GH come from jw_ctl; every switch is an nfet whose source sits at VSS or at a node
held at VSS, except SA and SB, which sit at X. The plan behind the network, the tries before it and its
review are in `gain_step_plan.md`, `failures.md` and `design_review.rst`.

| part | high gain | low gain | what it does |
|---|---|---|---|
| SA, 8 x 5/0.15, X3 to X | on | off | takes M3 out of the signal path; M3's gate swing (8 times IN) no longer reaches Q |
| M3R, 12 x 5/0.2 with SB, 8 x 5/0.15 | off | on | draws M3's current from X, so Q and every node after it keep their level |
| S3F, 19 kohm and 1.8 pF from S2 | | | M3R's gate: S2's DC, which is M3's, without the signal |
| CA, SP 2 x 5/0.15, RP 300 ohm, CB | off | on | a feedback path beside RF, 1.8 pF at each end, so that the input keeps its real part once Q swings less |
| C5L 1.8 pF with S5 4 x 5/0.15 | off | on | G5 takes 0.75 of Q's swing, so M5 follows OUTI down and carries no more current |
| RO1, RO2 (65 ohm) with SO 8 x 5/0.15 | off | on | the output shunt, set by poly |

A, B and G5L are held at VSS by 19 kohm, and OUT rests at 0 V, so no switch closes a DC path and an
edge moves no operating point: P, S2, S3, Q, G5, OUTI and G7 stay within a fraction of a millivolt
(`jw_core.md`). The tone at OUT settles in the first whole period after either edge.

The new MIM capacitors face their bottom plates away from Q, S2 and G5; the plates on A, BP and G5L
carry a labelled 16 fF each. jw_step is not drawn yet, so its wiring to the core (X, X3, GL, GH) is
the labelled estimate in `spice/jacana_wake.spice`.
