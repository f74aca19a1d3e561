* jacana_wake macro

* The leaf cells are netlisted from xschem/ by make. Only the labelled estimates below are ideal:
* wire loads (0.1 fF per um of planned route, 5 fF at least, 20 fF on IN and OUT) and the gate
* resistance of the core's input devices, which the kit's models and a capacitance-only extraction
* both leave out. The gate resistors stay noisy on purpose, so every noise run sees them.
.subckt jacana_wake VDD VSS IN OUT BIAS_EN CLAMP

* Control buffers, bias and clamp
xctl VDD VSS BIAS_EN CLAMP en enb clp clpb jw_ctl
xbias VDD VSS en enb clp clpb vb1 vbq vb5 jw_bias
xclamp VDD VSS OUT clp clpb jw_clamp

* Amplifier and its coupling network
* The cascode gate shares the filtered VB5 line: both sit at two gate-source drops above VSS.
xcore VDD VSS IN p g1 g2 g3 g4 s2 q g5 outi vbq vb5 vbq jw_core
xcouple VDD VSS IN p s2 s3 q g5 vb5 outi OUT clp clpb jw_couple

* Estimate: gate resistance, poly 48 ohm/sq, 5 um fingers contacted at both ends (R = Rsh W / 12 L)
* M1 10 fingers of L 0.15; M2 80, M3 11 and M4 40 fingers of L 0.2
rg1 vb1 g1 13.3
rg2 s2 g2 1.25
rg4 s2 g4 2.5
rg3 s3 g3 9.1

* Estimate: wire loads
cw_in IN VSS 20f
cw_out OUT VSS 20f
cw_p p VSS 10f
cw_s2 s2 VSS 15f
cw_s3 s3 VSS 8f
cw_q q VSS 15f
cw_g5 g5 VSS 8f
cw_outi outi VSS 10f
cw_vb1 vb1 VSS 15f
cw_vbq vbq VSS 20f
cw_vb5 vb5 VSS 15f

.ends jacana_wake
