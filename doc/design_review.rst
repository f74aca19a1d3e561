Design review
=============

The plan was reviewed as first written, before it was built (findings O, L and B), after the
first transistor cut changed the architecture (findings R), on the landed first cut (findings F),
and twice more on the changes that the F findings brought: the cascode line and M5's servo
(findings V) and the bypass switches at the amplifier's inputs (findings W). Each review of a plan
read only the specification and the plan, had no part in the design, and worked failing cases
through it. A list of cases (C) came from a second reading of the plan. The table keeps
each finding, its severity (A: breaks a row or hides a failure; B: costs margin or time), the fix or
the reason for none, and the test or run that covers it.

Plan as first written
---------------------

.. list-table::
   :header-rows: 1
   :widths: 8 5 30 32 25

   * - id
     - sev.
     - failing case
     - fix, or reason for none
     - covered by
   * - O1/B1
     - A
     - M2's noise reaches S2 only through RF against about 28 ohm, so no practical gm4/gm5 nulls it; a
       pair of gm4/gm5 about 2 gives a fall of 0.2 to 0.7 dB.
     - The fall comes from 1 + gm4/(gm5 A'). M5 is kept weak (about 0.5 mA) and M7 supplies most of
       M4's current; the fall is 2.41 to 4.51 dB over the corners.
     - row m2_cancel, noise bench, every corner
   * - O2
     - A
     - Gate resistance is in no model and no extraction.
     - Noisy estimates rg1 to rg4 at the core's gate ports in ``spice/jacana_wake.spice``; they make
       about 1 % of the output noise.
     - every noise run; ``doc/jw_core.md``
   * - O3
     - A
     - ``temp=`` on the port resistor adds 27 K, so NF reads 0.25 dB low.
     - The port resistor is noiseless; the noise script adds 4kT0Rs at 290 K. An expression for
       ``dtemp`` made the resistor noiseless in ngspice 45, so it is not used.
     - ``tests/test_noise_figures.py``: 6 dB pad reads 5.33, 6.13, 6.73 dB
   * - O4
     - A
     - Extracted devices lose their names, so a share looked up by name reads 0.
     - M1 is found as the nfet with gate G1 and source IN, M2 as the fingers with gate G2 and source
       VSS (with the cascode, M2's drain is X, not Q); the script fails unless it finds exactly 1 and
       80.
     - ``tests/test_noise_figures.py`` (wrong count, second M1); noise bench
   * - O5
     - B
     - C_S was taken for a bias RC that needs a switch.
     - C_S is 20 pF with no switch at S2.
     - ac bench (gain at 100 MHz); wake bench
   * - L1
     - A
     - At ss_cold the analog settles slower than the count, and the wake row hides it.
     - EN rises just after a CLK edge, CNT = 10, and the project row ready_margin needs the tone at OUT
       within 1 dB from the second tone period after READY.
     - rows wake and ready_margin, wake bench, every corner
   * - L2
     - A
     - Off needed a running clock, which costs more than the sleep limit.
     - EN and RST_N clear the sequencer asynchronously; CLK may stop in Off. The sequencer's leakage
       comes from the flow, which is not built yet (pending).
     - seq bench (EN falling with CLK stopped, reset with no edge); Icarus reset test
   * - L3
     - A
     - mu cannot show an unstable internal loop, and the clamped state was not analysed.
     - Kick transient into Q and G5 in the clamped and the on state.
     - row stability_kick, stab bench, every corner (0.38 to 0.51 mV)
   * - L4
     - A
     - A start-up that never turns off passes a floor on Iref.
     - Iref is read in MB1 to MB4, which the start-up does not feed; the leg current is held to 1 uA.
     - row start_off, startup bench (0.23 to 0.44 uA)
   * - L5
     - A
     - An nMOS bypass barely conducts at G5 or VB5.
     - Every bypass is a transmission gate driven by CLP and CLPB, R5's included.
     - wake bench at ss_cold (function, wake, ready_margin)
   * - L6
     - B
     - RD1's drop is largest hot with resistors low at 1.71 V.
     - Run at ff, 85 C, resistors low, 1.71 V (ac, noise and startup benches with ``signoff sim
       --corner ff_hot --at vdd=1.71``): P sits at 0.86 V, X at 0.36 V; NF 4.31 dB, gain 17.36 dB,
       S11 -8.97 dB, M2 fall 4.62 dB, Iref 52.3 uA. The other crossings are not run yet.
     - pending: crossings
   * - B2
     - A
     - Flicker at 100 MHz was missing from the budget.
     - The 100 MHz point is printed; with M2, M3 and M4 at L = 0.2 um near weak inversion it is 3.46 dB
       at tt and 3.81 dB at ss_hot. L = 0.3 um gave a worse worst case (5.0 dB at 1 GHz at ss_hot)
       through the larger gate capacitance at the input.
     - noise bench (nf_100m_db)
   * - B3
     - A
     - A plainly decoupled VBQ slews back too slowly after power-down.
     - RC filters with a bypass while CLAMP is high, and speed-up branches during the clamp.
     - wake bench, every corner
   * - B4
     - B
     - MIM bottom plates were in no simulation.
     - Labelled bottom-plate estimates in jw_couple and jw_bias.
     - every bench

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 5 30 32 25

   * - id
     - sev.
     - failing case
     - fix, or reason for none
     - covered by
   * - C1
     - A
     - The model's input-referred noise is read from ``.noise`` against the source behind the port,
       while its gain is from the IN pin, so its output noise comes out 6 dB high.
     - Not built yet. The model's noise parameter is to be defined at the IN pin (output noise without
       the port's share, over the IN-to-OUT gain) and compared with ``.noise`` at 500 MHz. The noise
       bench already keeps the port noiseless, so the output density it writes has no port share.
     - pending: model_noise_reference
   * - C2
     - A
     - A wake delay taken from the CNT = 10 run makes short counts look settled (or unsettled).
     - The model is not built yet; it is to take its timing from a CNT sweep on the transistors and
       flag a release before the bias has settled. The sweep on the transistors is ``make
       wake-sweep``; with the fixes of F5 the shortest safe count is 5 at ss_cold, and the sequencer
       holds the clamp for at least 7 cycles (``doc/jw_seq.md``).
     - ``make wake-sweep`` (outside CI); pending: model_wake_timing

The changed plan
----------------

The first cut changed the architecture: a cascode at Q (gate on the VB5 line), a Q load of a pMOS
source and a small diode, a weak follower M5 with M7 supplying most of M4's current, and M1 at about
1.1 mA. This plan was reviewed with a reduced ngspice model built from its sizes at L = 0.3 um.

.. list-table::
   :header-rows: 1
   :widths: 8 5 30 32 25

   * - id
     - sev.
     - failing case
     - fix, or reason for none
     - covered by
   * - R1
     - A
     - At L = 0.3 um the noise figure is 5.25 dB at ss_hot and 4.9 to 5.2 dB at ff_hot; M4 alone adds
       0.36 to 0.56 to the noise factor, and the kit's nfet shows an excess noise factor near 2.
     - M2, M3, M4 and MQD moved to L = 0.2 um with 80 M2 fingers: NF 3.09 to 4.33 dB over the corners.
       The remedy that came with R1, a stronger M5, lowers NF but drops the fall of M2's share below 2 dB.
     - row nf, noise bench, every corner
   * - R2
     - A
     - M5's current is about a sixth of M4's, so 5 mV between the sources of M4 and M2 or about 40 mV
       between those of M7 and MQ moves NF, gain or the M2 fall past a row; capacitance-only
       extraction cannot show a rail drop.
     - Fixed as F6: a servo holds OUTI at the source of an M5 replica, so M5's current follows its
       own reference. A first try (M5 at 1 mA with a 100 ohm source resistor) pushed OUTI to 0.3 V
       and NF to 5.1 dB at ss_hot, and was not kept. The core's rails carry labelled resistance
       estimates from the drawn widths.
     - rows nf, gain, m2_cancel on the extracted core, every corner; ``rrail_vss`` and ``rrail_vdd``
       in ``spice/jacana_wake.spice``
   * - R3
     - B
     - The OUTI pole is near 1.1 GHz against the 1.5 GHz budget; the gain falls 3 to 4 dB from
       100 MHz to 1 GHz at L = 0.3 um.
     - At L = 0.2 um the gain row holds with 3.7 dB of margin (17.68 dB at ff_hot); the pole is left
       as it is in this cut.
     - row gain, ac bench
   * - R4
     - B
     - The cascode's gate follows the M5/M4 replica, not what M2 needs: at hot, resistors low and
       1.71 V, M2 keeps only 0.09 to 0.10 V above VDSsat, and VB5 sags 46 to 61 mV after the clamp
       opens, taking X down for over 300 ns.
     - Fixed as F2: MC has its own line VBC from a replica that puts X at 2 Iref R_X.
     - ``doc/crossings.md``; compression bench; wake benches, every corner

Review of the first transistor cut
----------------------------------

Held on the landed first cut with decks written apart from the project's benches.

.. list-table::
   :header-rows: 1
   :widths: 8 5 30 32 25

   * - id
     - sev.
     - failing case
     - fix, or reason for none
     - covered by
   * - F1
     - A
     - The wake and function benches drove -20 dBm (63.25 mV peak open circuit), not -40 dBm, and no
       figure gave P1dB (near -31 dBm at ss_cold).
     - The wake benches drive 6.325 mV and print the tone's amplitude at IN (3.6 to 3.8 mV). A
       compression bench sweeps the tone from -46 to -16 dBm and prints input P1dB at every corner.
       ``doc/failures.md`` corrected.
     - wake and wake_cnt0 benches (``in_amplitude_mv``); compression bench, every corner;
       ``tests/test_wake_figures.py``, ``tests/test_compression_figures.py``
   * - F2
     - A
     - MC's gate shared VB5, so X sat at 0.42 to 0.50 V and Q's downward swing put MC in triode.
     - MC has its own line VBC from a replica (an MC-density diode over R_X, 2 Iref), filtered and
       bypassed like the others; X sits at 0.36 V at tt. P1dB rose from -26.0 to -24.0 dBm at tt and
       from -30.9 to -28.3 dBm at ss_cold (the README lists every corner).
     - compression bench and the ac bench's DC levels, every corner; ``doc/crossings.md``
   * - F3
     - A
     - NF at ss_hot was 4.33 dB on the schematic, 0.17 dB from the limit, before any drawn wiring.
     - Four recorded attempts (``doc/failures.md``). The schematic with the floorplan's P and S3
       estimates reads 4.17 dB at ss_hot and the extracted core 4.18 dB. M3's fingers sit at the
       centre of the row, its gate column is short and on its own track.
     - rows nf and nf_mismatch, noise bench, jw_core extracted, every corner
   * - F4
     - B
     - Band maxima were read on 40 points a decade, which missed the S11 maximum by 0.15 dB.
     - The ac bench reads the band on a 5 MHz grid, the noise bench on a 10 MHz grid.
     - ac and noise benches
   * - F5
     - A
     - A legal CNT raised READY with the gain more than 1 dB off.
     - Gates across RF and R_T while clamped make counts of 5 and more settle at both slow corners; the
       sequencer holds the clamp for max(CNT, 7) cycles. The wake bench at CNT = 0 keeps the shortest
       count as a project row at every corner. The testbench checks every CNT, and a planted fault
       moves the floor by one.
     - rows wake, ready_margin, ready_margin_cnt0 (every corner), seq_bench; fault
       seq_floor_off_by_one; ``make wake-sweep``
   * - F6
     - A
     - M5's current was a difference of two ratioed currents, so a few mV of rail drop moved a row.
     - A servo holds OUTI at the source of an M5 replica carrying 7 Iref/4 and drives M7's gate. The
       core's rails are doubled in metal4 and carry labelled resistance estimates.
     - rows nf, gain, m2_cancel, stability and stability_kick, every corner; ``rrail_vss`` and
       ``rrail_vdd`` in ``spice/jacana_wake.spice``

The cascode line and M5's servo
-------------------------------

The changed plan (a VBC replica and a servo on M7's gate, with G7 tied to VBQ while clamped) was
reviewed with an idealized ngspice model rebuilt from the plan's sizes.

.. list-table::
   :header-rows: 1
   :widths: 8 5 30 32 25

   * - id
     - sev.
     - failing case
     - fix, or reason for none
     - covered by
   * - V1
     - A
     - With G7 tied to VBQ while clamped, the amplifier pushed its tail current into the VBQ line;
       at ss_cold the gain came within 1 dB 240 to 720 ns after READY.
     - The tie is gone. The loop stays closed while clamped, and six more tail units join then, so the
       amplifier slews G7 within the clamp.
     - rows wake, ready_margin and ready_margin_cnt0, every corner and the crossings
   * - V2
     - A
     - With the tie, the clamped state was a positive loop through VBQ, MQ and M4: at the hot,
       resistors-low crossing the core current fell by up to a third and the gain was 0.4 to 3.5 dB
       off at READY.
     - As V1.
     - ``doc/crossings.md`` (wake at every crossing)
   * - V3
     - B
     - The amplifier's noise reached M7's gate filtered only by 3.2 pF: +0.25 dB at 100 MHz at ff_hot.
     - CC is 6.5 pF, which halves the noise at G7 and keeps M7 whole on G7 (the reviewer's split of M7
       gave the same noise with half the trim range): 3.60 against 3.75 dB at ff_hot in scratch runs.
     - row nf, every corner
   * - V4
     - B
     - X at 0.26 V cost 0.65 to 1.0 dB of gain with no noise benefit.
     - R_X raised so that X sits at 0.36 V at tt.
     - row gain; ac bench DC levels
   * - V5
     - B
     - A single 1.2/0.15 replica put 15 mV of threshold mismatch into X.
     - The replica is 2.5/0.15 at 2 Iref, about 10 mV by the square root of the area. A full 5/0.15
       finger at MC's density would take 170 uA more, which the power row cannot spare (21.5 mW
       against 22 mW at tt).
     - not simulated under mismatch; X is 0.25 V or more at every corner and crossing (ac bench)

The bypass gates and the servo without the tie
----------------------------------------------

The second change (the servo closed while clamped with six more tail units, CC of 6.5 pF, the
power-down footer, and gates across RF and R_T while clamped) was reviewed with the first reviewer's
model moved to the new sizes.

.. list-table::
   :header-rows: 1
   :widths: 8 5 30 32 25

   * - id
     - sev.
     - failing case
     - fix, or reason for none
     - covered by
   * - W1
     - A or B
     - With the speed-up units on, the 4/1 mirror load and the OUTI-side pair device leave
       saturation at the hot crossings, so the servo settles at the wrong point while clamped: at ss,
       resistors low, 85 C, 1.71 V and a VB5 of 1.12 V, -1.63 dB at READY for 40 ns (reviewer's model).
     - The mirror load is 16/1, four times as wide; the reviewer's model then gives a clamped step of
       9 mV on G7 and at most 0.32 dB at READY. NF rises 0.02 dB at ss_hot.
     - wake and wake_cnt0 benches, every corner; wake at every crossing (``doc/crossings.md``)
   * - W2
     - B
     - At ss_cold the tail has too little headroom to slew G7 in the budgeted 120 ns: about 223 ns
       from S2 being up (hand), so G7 can still be high at READY.
     - No change to the circuit: the gain at ss_cold barely depends on M5's current, and the floor
       comes from a sweep of the whole circuit with its real bias lines (the shortest safe hold is 5
       cycles, the floor 7).
     - ``make wake-sweep`` at ss_cold and ss_hot; row ready_margin_cnt0, every corner
   * - W3
     - B
     - The 2/0.15 transmission gate across R_T hardly conducts at cold (21.6 kohm at ss_cold, 45 to
       51 kohm at the slow cold crossing with resistors low), because its pMOS is off at S2's level.
     - A single 4/0.15 nfet: 8.1 kohm, the same load on S3.
     - row ready_margin_cnt0 at ss_cold; ``make wake-sweep``
   * - W4
     - B
     - The gate across R_T adds its own route to S3, the node whose capacitance costs the most
       noise figure at 1 GHz, and only its 3 fF were budgeted.
     - No change: the gate sits in jw_couple on S3's route between C_T and R_T, and that route is in
       the macro's S3 estimate (5 fF).
     - row nf, every corner; ``cw_s3`` in ``spice/jacana_wake.spice``
   * - W5
     - B
     - A speed-up switch gated by CLP in place of CLPB stays on in operation: +0.2 dB of NF at
       100 MHz at ff_hot, and no row moves.
     - The supply bench prints the current through every clamp speed-up switch with the amplifier on,
       held to 1 uA by a project row.
     - row speedup_off, supply bench, every corner

The real-number model and the benches around it
-----------------------------------------------

The model, the bench that takes its parameters from the transistor runs and the sequencer's bench
around the model were reviewed as a plan, before the fixes below, by a reviewer who had no part in
them and read only the specification and the plan. The review worked its cases by hand and in small
Python calculations and ran no simulation of the project. N1 and N2 are the two cases that the model
was built to hold, known before the plan was written.

.. list-table::
   :header-rows: 1
   :widths: 8 5 30 32 25

   * - id
     - sev.
     - failing case
     - fix, or reason for none
     - covered by
   * - N1
     - A
     - Input noise referred to the port instead of the IN pin (through the port-to-IN transfer of
       0.57 at 500 MHz), or through half the gain, puts the model's output noise 4.8 or 6.0 dB off
       .noise while its noise figure still looks plausible.
     - The input density is defined at the IN pin: the output noise without the port's share over
       the IN-to-OUT gain. The model's output noise, with the port's own 4kT0 x 50 ohm referred to IN
       at its input, is compared with .noise's total at 500 MHz, either way round.
     - row model_noise_reference; ``tests/test_model_bench.py`` (factor of 2 reads 6.02 dB, model
       density a1 vn_in)
   * - N2
     - A
     - A model that gives its gain as soon as CLAMP falls hides a release before the bias has
       settled, so a chip-level run passes with a count that the transistors fail.
     - The settle time comes from a sweep of clamp holds on the transistors (1, 2, 7, 10 and 15
       cycles). The model flags a release before it and holds OUT at 0 until the early-release time.
     - rows model_settle, model_wake_timing, model_early; fault model_vbq_bypass_polarity
   * - M1
     - B
     - "Settled" means within 1 dB from the second tone period after READY, so a design whose output
       needs three tone periods after the release reads every hold as unsettled and fails
       model_settle although its wake meets 500 ns.
     - No change: it is the wake rows' own criterion, which such a design fails too. The release
       reads one tone period at tt.
     - rows ready_margin, ready_margin_cnt0, model_settle
   * - M2
     - A
     - Read as "settles at all within the run", the sweep passes the planted fault, because the
       bypass closes at the release and VBQ then snaps into place.
     - No change: the bench reads settled as in M1. With the fault the CNT = 15 run settles 86 ns
       after READY and the settle time reads 552.75 ns (model bench on a patched copy).
     - fault model_vbq_bypass_polarity
   * - M3
     - A
     - After an early release the model gave its gain at BIAS_EN plus the settle and release times,
       127 ns after EN at a one-cycle hold at tt, where the transistors settle 458 ns after EN, because
       the bias then settles through its filters. Its early-release count is 0 by construction on
       the holds it is fitted to.
     - A parameter t_early, the longest BIAS_EN-to-settled time among the holds released early,
       holds the gain after an early release. The count now also takes a settled run that the model
       flags and a model gain that comes more than one tone period before the transistors'. It still
       checks the model against the runs that it is fitted on: no other hold is run, for CPU time
       (M16).
     - row model_early; ``tests/test_model_bench.py``
   * - M4
     - A
     - The bench around the model read the gain from one tone period after READY, before the model's
       release time had passed, so a release above 6 ns would fail a good sequencer.
     - The window starts one tone period after READY plus the release time.
     - seq bench
   * - M5
     - A
     - The bench around the model has no lower bound on READY and never changes CNT, so a hold one
       cycle long, an ignored CNT or a CNT read live pass it; an EN pulse between two edges is never
       sampled.
     - The sequencer's own testbench checks every output at every edge, with CNT changed during the
       hold and while synchronising. The bench around the model now checks the hold of max(CNT, 7)
       cycles from BIAS_EN and puts its short EN pulse across a rising edge.
     - seq bench; faults seq_ready_early, seq_floor_off_by_one
   * - M6
     - A
     - A limit of one tone period (2 ns) on the wake at CNT = 0 is no wider than the bridges' delays
       and the period grid of the settling, so a correct model can fail it.
     - No change: both benches raise EN 0.3 ns after the same CLK edge, and the difference reads
       0.435 ns at tt.
     - row model_wake_timing
   * - M7
     - B
     - A slow tail (0.6 dB, time constant of microseconds) is hidden when the final amplitude comes
       from the end of the CNT = 15 run.
     - No change: the model's gain is fitted on .ac and compared with that transient gain, and the
       two agree within 0.03 dB at tt, so a tail of 1 dB fails model_gain.
     - row model_gain
   * - M8
     - A
     - The settle time sits on the floor of 218.75 ns, so a settle time read off the analog edges
       (62.52 ns for two cycles) flags a release that the sequencer times exactly at the floor.
     - The settle time is kept in whole clock cycles, and the model and its benches use a 1 ps
       time precision.
     - ``tests/test_model_bench.py`` (62.52 ns reads 62.5 ns); row model_early
   * - M9
     - A
     - A CLAMP fall while BIAS_EN is low set the early flag, which cleared only when BIAS_EN fell
       again, so the next good wake read as early.
     - The flag and the gain time are set afresh when BIAS_EN rises, and a CLAMP fall while BIAS_EN
       is low is judged then.
     - ``tests/test_model_bench.py`` (CLAMP released before BIAS_EN)
   * - M10
     - B
     - A DC ramp at OUT after the release biases a one-period amplitude by up to 1.4 dB.
     - No change: OUT is coupled through C_OUT and held at VSS by the clamp, and the same per-period
       envelope reads the wake rows.
     - rows ready_margin, ready_margin_cnt0
   * - M11
     - B
     - A cubic fitted at P1dB gives an IIP3 0.7 to 0.8 dB above a smooth limiter's, and P1dB read
       against the port's amplitude instead of the IN pin's moves it by up to 1.5 dB.
     - P1dB is read on OUT over IN against the IN amplitude. The datasheet gives the model's IIP3 as
       P1dB plus 9.6 dB by construction, and no two-tone run of the transistors is made.
     - ``tests/test_model_bench.py`` (IIP3 of a pure cubic)
   * - M12
     - B
     - The cubic folds back beyond 1.5 times the P1dB amplitude, so a blocker reverses the gain.
     - The model holds its input at the cubic's peak.
     - ``tests/test_model_bench.py`` (output saturates)
   * - M13
     - B
     - The specification takes the third-order coefficient from a schematic compression sweep; the
       bench runs it with jw_core extracted.
     - No change: the compression bench runs on the netlists of every other row, so a3 agrees with
       the P1dB row beside it. The datasheet names the source.
     - compression bench
   * - M14
     - B
     - With noise on, the gain of a -40 dBm tone reads up to 0.5 dB high with a peak detector.
     - The gain run has noise off and reads the tone by a DFT over 500 whole periods.
     - row model_gain
   * - M15
     - B
     - An integer normal deviate reads 0.35 dB of noise high, and one seed for the port's noise and
       the model's own adds them coherently.
     - No change: the deviate has a standard deviation of 10^6 before scaling, and the two
       sequences have different seeds.
     - ``tests/test_model_bench.py`` (model density a1 vn_in)
   * - M16
     - B
     - The wake runs add up to 4.2 us of whole-circuit transient, and the sequencer's bench repeats
       every run, so the two benches may not fit in CI's 30 minutes.
     - No change to the runs: parameters are never carried between runs. On the clean-clone CI of
       b5a8548 the macro's sign-off took 637 s for its rows and 296 s for its four faults, run after
       the rows (94 min of CPU over 15 min 53 s of CI to that point).
     - ``.ci/run`` time
   * - M17
     - B
     - The bench around the model checks that OUT is 0 while CLAMP is high, which the model forces,
       so it tests nothing of the sequencer.
     - The bench also checks READY only with CLAMP low and BIAS_EN high, and CLAMP falling exactly
       max(CNT, 7) cycles after BIAS_EN.
     - seq bench; fault seq_ready_early

The drawn core and the plan after it
------------------------------------

The drawn core was reviewed on its sign-off figures and own runs (findings F7 to F14), and the plan
after it (a current-reuse canceller, the linearity fix and the gain-step mode) by a reviewer who had
no part in it and read the specification, that plan and the as-built core's sizes and levels, and ran
nothing (findings G1 to G5). F7, F8 and G5 were checked again here with the two-tone bench before the
core was changed. The current-reuse core's own review follows in the next section.

.. list-table::
   :header-rows: 1
   :widths: 8 5 30 32 25

   * - id
     - sev.
     - failing case
     - fix, or reason for none
     - covered by
   * - F7
     - A
     - The model's IIP3 (-14.9 dBm) was 7 dB better than the transistors' (-21.8 dBm at tt), because
       its a3 was a pure cubic fitted to P1dB while the core's gain first expands.
     - The model's a3 comes from the transistors' two-tone IM3 at the two lowest levels that rise
       2 dB per dB against the tones, with its sign from the products' phase, and P1dB from a
       monotonic soft limit of sharpness 3, which adds no cubic term, fitted to the settled P1dB.
       On the drawn core at tt the model read IIP3 -21.59 dBm against the transistors' -21.55 dBm
       at -40 dBm a tone, and P1dB -23.70 against -23.63 dBm (model bench on commit 91bc1a7 with
       the soft limit of the next commit).
     - rows model_iip3, model_p1db; ``tests/test_twotone_figures.py``, ``tests/test_model_bench.py``
   * - F8
     - B
     - IIP3 -21.9 dBm at tt; M2 and M3 were thought to run expansive near weak inversion.
     - The device that sets IM3 was found by two-tone runs with one gate's swing removed and each
       device's third-order current: every device's own current is compressive, and the expansion
       comes from the diode load MQD at Q, whose gate swings 16 times IN. The table is in
       ``doc/jw_core.md``.
     - twotone bench, every corner; row iip3_transistors
   * - F9
     - B
     - 6.7 mA flowed in MQ with no signal; 0.49 mW of the 22 mW limit was left at tt.
     - MQ carries S2's signal as the pMOS half of a cascoded canceller (see the next section).
     - row power; supply bench
   * - F10
     - B
     - Flicker noise cost about 0.8 dB at 100 MHz at tt, not given in the notes.
     - The noise bench prints nf_100m_db and nf_100m_white_db (every device's 1/f part left out); the
       datasheet gives both at every corner.
     - noise bench; ``tests/test_noise_figures.py``
   * - F11
     - B
     - No antenna check had been run on the drawn core, and signoff makes none.
     - ``make antenna`` runs Magic's antenna check on the drawn core from ``.ci/run`` and fails on
       a violation, a missing report or an unread line. No violation was found, so no diode was
       added.
     - ``make antenna``; ``tests/test_antenna_figures.py``
   * - F12
     - B
     - G7 sat 0.1 V above its mirror's VDSsat at ss_cold with resistors low.
     - G7 is in the crossings' headroom table of the new core (``doc/crossings.md``).
     - ``make crossings``
   * - F13
     - B
     - Active power was given at tt only; it follows Iref, about T / R_B, to 34.7 mW at ff_hot.
     - The datasheet gives active power at every corner and crossing.
     - supply bench, every corner; ``make crossings``
   * - F14
     - B
     - No bench puts a pad or ESD capacitance at IN.
     - Not built with this core: it belongs with the gain-step mode, where the capacitance at IN that
       the match tolerates is given for both modes.
     - open
   * - G1
     - A
     - MQ's gate on S2 adds 0.44 pF of Cgs and Miller capacitance at the input; S11 at ff_hot had
       0.40 dB of margin.
     - MQ is cascoded by MQC and fed from S2 only, through C_Q; M2 lost fingers to pay for its Cgs.
       S11 at ff_hot and NF at ss_hot were run on the schematic before the sizes were fixed.
     - rows s11, nf; ``doc/jw_core_plan.md``
   * - G2
     - B
     - A switch on P or S3 for the gain step costs up to 0.37 dB of NF at ss_hot.
     - Belongs with the gain-step mode, which is not built with this core.
     - open
   * - G3
     - A
     - A gain step that moves DC takes 200 to 260 ns to settle.
     - Belongs with the gain-step mode, which is not built with this core.
     - open
   * - G4
     - B
     - 15 mW at tt leaves 16.1 to 16.8 mW once the linearity fix adds current.
     - The branch table of ``doc/jw_core_plan.md`` closes the budget before sizing, with the tapped
       diode's current in it.
     - row power; supply bench
   * - G5
     - A
     - a3 cannot come from the one-tone sweep, and the compression bench read each level 20 ns after
       the operating point.
     - a3 comes from the two-tone bench; the compression bench reads each level over ten periods
       after the slow DC paths have settled.
     - compression and twotone benches; rows p1db, model_p1db, model_iip3

The current-reuse core
----------------------

The plan of the current-reuse core and its first schematic cut (``doc/jw_core_plan.md``) were
reviewed by a reviewer who had no part in them and read only the specification, the locked limits,
the plan and its netlists. The review ran the netlists in ngspice at every corner with the bench's
port, shunt and load, driving BIAS_EN and CLAMP from the deck in place of the sequencer.

.. list-table::
   :header-rows: 1
   :widths: 8 5 30 32 25

   * - id
     - sev.
     - failing case
     - fix, or reason for none
     - covered by
   * - H1
     - A
     - ss_cold, CLAMP released 180 ns after EN: GQ still 0.1 V off, the tone 5.4 dB low at 500 ns,
       because GQ's DC came through a 117 kohm filter into 7.5 pF (1.6 us).
     - The VBQ filter is removed, so GQ takes VBQ through R_Q alone, bypassed while clamped; VBQ
       idles at VSS in power-down, and the servo has 16 tail units while clamped. The wake at CNT = 0
       reads 283.38 ns with READY's margin 0 at ss_cold, ss_hot and ff_hot.
     - rows wake, ready_margin_cnt0, model_settle, model_early
   * - H2
     - B
     - The VBQ replica sat 60 mV lower while clamped at ff_hot, so every release stepped GQ and the
       supply read 33 to 35 mW for 0.6 us.
     - The clamp-time twin has its own cascode and 10 um switches; the two differ by 1.5 mV at
       ff_hot.
     - supply and wake benches
   * - H3
     - A
     - ff_hot 30.05 mW: MQ's replica was a diode at about 1 V while MQ sat at 0.28 to 0.55 V, so at
       L = 0.15 um MQ carried 0.44 to 0.78 of its replica's current over the corners.
     - The replica is one MQ finger over one MQC finger on VBP, so it sees MQ's VSD; MQ carries 0.97
       to 1.04 of it. Power 16.04 mW at tt and 26.33 mW at ff_hot on the schematic.
     - row power; supply bench, every corner
   * - H4
     - A
     - Gain below the old core's at every corner.
     - Partly mended (M4 50 fingers, MQD 18); the least gain is still 0.2 to 0.6 dB under the old
       core's. The locked 14 dB row keeps 3 dB or more. Not mended further: more gm5 A' costs the M2
       fall, which sits 0.09 dB over its row at ss_hot.
     - row gain; ``doc/failures.md``
   * - H5
     - A
     - NF 3.35 dB at tt against the 3.3 dB budget; ss_hot near 4.2 dB once extracted.
     - Not met: 3.30 dB at tt and 4.21 dB at ss_hot on the schematic, more with the core extracted
       (README). The locked 4.5 dB row and the 3.5 dB stretch hold.
     - rows nf, nf_typ
   * - H6
     - B
     - Power read at the operating point depends on the input and the read time.
     - The supply bench reads the active current from a transient with no input after the lines
       have settled, as before. The review's 16.50 mW against the plan's 16.15 mW came from decks
       without signoff's ``ngbehavior=hsa``.
     - row power
   * - H7
     - B
     - S11 at ff_hot had 0.14 dB over -8.40 dB on the plan's figures; the drawn MQ row and C_Q were
       not yet in.
     - M4 and MQ were re-sized with the drawn wiring in view; S11 reads -8.47 dB at ff_hot with the
       core extracted.
     - row s11
   * - H8
     - B
     - A -21 dBm tone compresses 0.33 dB more after 400 ns than 20 ns after the operating point.
     - The compression bench reads each level over ten periods after 380 ns; at ss_cold the gain near
       P1dB is then within 0.1 dB of its value after 1 us.
     - row p1db; compression bench

Sign-off time
-------------

The sign-off of the current-reuse core was reviewed on two clean-clone runs of ``.ci/run``.

.. list-table::
   :header-rows: 1
   :widths: 8 5 30 32 25

   * - id
     - sev.
     - failing case
     - fix, or reason for none
     - covered by
   * - F20
     - A
     - The sign-off did not finish on a clean clone: the model bench (five wake transients, ac,
       noise, supply, a compression sweep and a two-tone run in one command) passed signoff's
       30-minute limit for a command, so its seven rows gave no value, and jw_core's configuration
       never ran. The run took 352 CPU minutes before it stopped.
     - The model bench is split into ``model`` (gain, IIP3, P1dB, on tone runs with one ngspice run
       a level side by side) and ``model_wake`` (noise and wake timing, four wake runs). The seq
       bench runs two wake runs, and the sequencer's faults are caught by its own testbenches
       (``make seq-test``). The long decks were cut where their figures hold (``doc/benches.md``).
       ``.ci/run`` runs every configuration even after one fails, prints its wall and CPU time, and
       prints every bench's time from the runs' own records.
     - ``.ci/run`` on a clean clone (README, "Sign-off time"); ``tests/test_bench_times.py``

Margins before the gain step
----------------------------

The current-reuse core was reviewed on its sign-off (findings F15 to F19), and the plan for its
margins by a reviewer who had no part in it (findings K1 to K5). The fixes below were built on the
schematic and then with jw_core extracted; the figures are the README's, from the CI run it names.

.. list-table::
   :header-rows: 1
   :widths: 8 5 30 32 25

   * - id
     - sev.
     - failing case
     - fix, or reason for none
     - covered by
   * - F15
     - A
     - The match did not survive any of the kit's analog pads: behind the minimum-ESD pad S11 read
       -7.11 dB at ff_hot.
     - The board model holds both of the kit's analog pads (diodes with area and perimeter in um,
       the pad metal extracted from the kit's layout). RF went from 27.9 to 8 um (2.1 kohm), so its
       Miller conductance raises the input's real part at 1 GHz, and C_S from 11 to 16 units to keep
       S2's swing at 100 MHz. The input admittance's parts at 1 GHz are in ``doc/jw_core.md``.
     - rows s11_pad, stability_pad (pad bench, every corner); the bench prints S11 and NF behind
       the five-pair pad; fault rf_layout_length
   * - F16
     - B
     - The output stage set the input P1dB, -21.6 to -25.4 dBm against the plan's -20 dBm.
     - M5 cuts off first, at the trough of OUTI (``doc/jw_core.md``). No M5 fits the headroom and the
       M2 fall (K1), so M7's gate is AC-coupled from S2 (C7, R7 from the servo), which puts M7's gm
       beside M4's. P1dB rose by 1 to 2 dB with the lower RF, but ss_cold still misses -20 dBm.
     - row p1db_margin, pending with its attempts in ``doc/failures.md``
   * - F17
     - B
     - Sleep current 3.93 uA at ff_hot, with MQC alone holding the stack off.
     - VBQ and GQ sit at VDD in power-down, so MQ is off by its gate as well. A wake pulse (WK, from
       jw_ctl) shorts C_Q as BIAS_EN rises, so the replica still charges GQ from below.
     - row sleep_project (at most 1 uA at ff_hot); wake and wake_cnt0 benches; ``make wake-sweep``
   * - F18
     - B
     - Every worst-corner margin was under 0.5 dB.
     - NF, M2's share fall, S11 and the IIP3 row gained margin from the lower RF and the driven M7.
       The power budgets (16.2 mW at tt, under 27 mW at ff_hot) are not met: no branch current
       changed, so power reads as before.
     - rows nf, m2_cancel, s11, iip3_transistors, power
   * - F19
     - B
     - jw_core.sch lost its wires, and a scratch log was committed at the root.
     - jw_core.sch is drawn with wires, the stack from VDD to VSS in one column and the signal left to
       right, with its picture made again; the log is removed. jw_bias.sch keeps its label-joined
       groups.
     - ``make schematic-png``; LVS of jw_core (its netlist is unchanged)
   * - K1
     - A
     - A stronger M5 lowers M2's share fall and leaves G5 no headroom at ss_cold.
     - M5 keeps 9 fingers; the load's peak current comes from M7 driven from S2. Each M5 finger
       was found to cost about 0.3 dB of the fall.
     - row m2_cancel; noise bench, every corner
   * - K2
     - B
     - A longer MQC takes MQ or MQC out of saturation.
     - MQC keeps its length; MQ is the second device off, by its gate.
     - rows sleep_project, wake; ``make wake-sweep`` at ss_cold and ss_hot
   * - K3
     - B
     - ff_hot draws 1.67 times tt's power, so tt must stay at or under 16.2 mW.
     - Not met: the margins work adds no current and takes none, so power is 16.46 mW at tt and
       27.42 mW at ff_hot, as before. No branch was cut, and the one to give up 0.14 mA first is
       not yet named.
     - row power; supply bench
   * - K4
     - A
     - A drain switch on M3 moves Q and M4's current, so the gain step is not DC-neutral.
     - Belongs with the gain-step mode, which is not built yet; its operating points in both modes
       will cover it.
     - open
   * - K5
     - B
     - P1dB bought with IIP3.
     - The two-tone IIP3 was read before and after each output-stage size; with the lower RF it rose
       at every corner, to -15.4 dBm at ss_cold, so the IIP3 row is met and leaves the pending list.
       MQD's tap was not changed.
     - rows iip3_transistors, p1db_margin

The gain-step mode
------------------

The plan of the gain-step mode (``doc/gain_step_plan.md``) was reviewed before it was built by a
reviewer who had no part in it and read only the specification, that plan, ``doc/jw_core.md`` and the
plan's findings G2, G3 and K4. The reviewer ran two small checks of their own (an off switch at OUT
at ff and 85 C, and 40 mismatch samples of two 12-finger banks) and worked the rest by hand. K4,
open since the margins plan, is closed here.

.. list-table::
   :header-rows: 1
   :widths: 8 5 30 32 25

   * - id
     - sev.
     - failing case
     - fix, or reason for none
     - covered by
   * - K4
     - A
     - A drain switch on M3 alone moves Q by about 1.2 mV a finger and M4's current with it.
     - SA takes M3 off X in low gain and SB puts M3R, the same 12 unit fingers at M3's VGS (S2's DC
       through a 35 ns filter) and VDS, on X at the same edge. Q moves 0.2 to 0.3 mV between the
       modes on the schematic; P, S2, S3, Q, G5, OUTI and G7 are printed in both modes at every
       corner.
     - rows gain_step_dc (every corner) and gain_step_dc_mismatch (20 samples at tt)
   * - M1
     - A
     - The row "power in low gain no higher than in high gain" is a sign test, and a 3.7 % (1
       sigma) mismatch of M3R against M3 moves the power by about 0.036 mW either way.
     - The row is kept as the mode asks, with no tolerance, because a tolerance would ease it. It is
       judged at tt without mismatch, where low gain draws 0.02 % less. The mismatch's effect on the
       operating point is held by its own row; the power under mismatch was not run.
     - rows power_lo, gain_step_dc_mismatch
   * - M2
     - B
     - Four new RC nodes (A, B, G5L and M3R's gate filter) have no CLAMP bypass, so S2 pays their
       charge after the clamp opens and M3R reaches M3's current only after about 157 ns.
     - The wake benches carry the network in both modes; the wake and READY rows are run with
       GAIN_LO high as well as low.
     - rows wake, ready_margin, ready_margin_cnt0, wake_gain_lo, ready_margin_gain_lo
   * - M3
     - B
     - SO, off in high gain, conducts at OUT's negative peaks near the high-gain P1dB (-0.12 dB and
       H2 -41 dBc at 0.64 V peak, ff and 85 C).
     - The network sits in every high-gain deck, so P1dB, IIP3 and the model's a3 include it. SO
       keeps 8 fingers: the output shunt's poly sets the step and SO only switches it.
     - rows p1db_margin, iip3_transistors, model_iip3
   * - M4
     - B
     - The kit's MIM model has no bottom plate, and the plan counted none for the new capacitors.
     - Each new MIM has its bottom plate away from Q, S2 and G5 (on A, BP, G5L or VSS), with a
       labelled 16 fF estimate where it is not on VSS.
     - every deck (``xschem/jw_step.sch``)
   * - M5
     - B
     - The switches leave about 0.15 dB of the 4.5 dB NF row at ss_hot, and SA, SB and M3R sit outside
       the drawn core, matched to M3 only at random.
     - jw_step stays a schematic leaf with labelled estimates, and is drawn with the other leaves.
       X and X3 are ports of the drawn core, so its extraction carries M3's drain net.
     - row nf (every corner, switches present and off), row gain_step_dc_mismatch
   * - M6
     - B
     - The AGC lowers the gain near the high-gain P1dB, where M3's rectified current has moved Q and
       S2, so the edge may take longer than at -30 dBm.
     - The rows keep the mode's levels (-30 dBm down, -40 dBm up). A copy of the gain_edge deck with
       a -22 dBm tone, run at ss_cold and ss_hot on the schematic, settled in one period (1.92 ns)
       both ways.
     - rows gain_edge_down, gain_edge_up
   * - M7
     - B
     - CI's CPU time would reach about 191 of 200 minutes.
     - The low-gain compression sweep starts at -30 dBm and reads five levels from -18 dBm; the
       low-gain two-tone run uses 20 ps steps (1.6 CPU minutes a corner at tt). The low-gain IIP3
       stays on the transistors, as the mode's row asks. CI's CPU time is in the README.
     - ``.ci/run`` (README, "Sign-off time")
   * - M8
     - B
     - The feedback path beside RF closes a loop from Q to S2 whose loop gain is near 1 at 500 MHz,
       and mu from S-parameters cannot show an inner loop's margin.
     - The kick bench kicks Q and G5 in low gain too; no ringing outlasts the kick (0.45 mV peak to
       peak at tt on the schematic, the same as high gain). No loop-gain probe was added.
     - rows kick_lo, stability_lo, stability_pad_lo (every corner)
   * - M9
     - B
     - GL and GH are not defined in every sequencer state if they are logic outputs.
     - GL and GH are a transistor buffer in jw_ctl (MIG1 to MIG3), not logic. The sequencer's Icarus
       bench drives gain_lo both ways in every state.
     - seq bench, ``make seq-test``
