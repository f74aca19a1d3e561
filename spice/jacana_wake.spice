* jacana_wake macro

* The leaf cells are netlisted from xschem/ by make, and jw_core is drawn. Only the labelled estimates
* below are ideal: the routes from the leaves' ports to one another (0.1 fF per um of planned route,
* 5 fF at least, 20 fF on IN and OUT), the resistance of the core's rails, and the gate resistance of
* the core's input devices, which the kit's models and a capacitance-only extraction both leave out.
* The gate resistors stay noisy on purpose, so every noise run sees them.
.subckt jacana_wake VDD VSS IN OUT BIAS_EN CLAMP GAIN_LO

* Control buffers, bias and clamp
xctl VDD VSS BIAS_EN CLAMP en enb clp clpb wk GAIN_LO gl gh jw_ctl
xbias VDD VSS en enb clp clpb vb1 vbq vb5 vbc g7 outi vbp jw_bias
xclamp VDD VSS OUT clp clpb jw_clamp

* Amplifier and its coupling network
xcore vdd_core vss_core IN p g1 g2 g3 g4 s2 q g5 outi gqc qg vbp vbc g7c x x3 jw_core
xcouple VDD VSS IN p s2 s3 q g5 vb5 outi OUT clp clpb gq qg vbq wk g7 g7a jw_couple

* Gain-step switches
xstep VDD VSS x x3 s2 q g5 OUT gl gh jw_step

* Estimate: gate resistance, poly 48 ohm/sq, 5 um fingers contacted at both ends (R = Rsh W / 12 L)
* M1 10 fingers of L 0.15; M2 43, M3 12 and M4 50 fingers of L 0.2; MQ 62 fingers of L 0.15; M7 18 fingers of L 0.3
rg1 vb1 g1 13.3
rg2 s2 g2 2.33
rg4 s2 g4 2.00
rg3 s3 g3 8.33
rgq gq gqc 2.15
rg7 g7a g7c 3.70

* Estimate: core rails, metal3 and metal4 at 47 mohm/sq each, fed at both labelled ends; a twelfth
* of the end-to-end resistance for a load spread along the rail
* VSS 3.7 um in both metals x 96 um (0.60 ohm end to end), VDD 5.6 and 2.7 um x 87 um (0.49 ohm)
rrail_vss VSS vss_core 0.05
rrail_vdd VDD vdd_core 0.04

* Estimate: routes between the leaves; the wiring inside the drawn core is extracted
cw_in IN VSS 20f
cw_out OUT VSS 20f
cw_p p VSS 5f
cw_s2 s2 VSS 15f
cw_s3 s3 VSS 5f
cw_q q VSS 5f
cw_g5 g5 VSS 5f
cw_outi outi VSS 10f
cw_vb1 vb1 VSS 15f
cw_vbq vbq VSS 20f
cw_vb5 vb5 VSS 15f
cw_vbc vbc VSS 15f
cw_g7 g7 VSS 10f
cw_g7a g7a VSS 10f
cw_gq gq VSS 10f
cw_qg qg VSS 5f
cw_vbp vbp VSS 15f
cw_wk wk VSS 10f
cw_x x VSS 10f
cw_x3 x3 VSS 10f
cw_gl gl VSS 20f
cw_gh gh VSS 10f

.ends jacana_wake
