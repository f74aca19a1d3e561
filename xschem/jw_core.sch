v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jw_core: two-fold noise-cancelling amplifier with a complementary canceller} 40 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 180 180 0 0 {name=M1 W=50 L=0.15 nf=10 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 150 0 1 {name=l1 sig_type=std_logic lab=P}
C {lab_pin.sym} 200 210 0 1 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 160 180 0 0 {name=l3 sig_type=std_logic lab=G1}
T {M1 10 x 5/0.15: about 1.2 mA; gm + gmb 14 mS and the Miller part of RF make the 50 ohm match} 290 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 200 -240 0 0 {name=RD1 L=9.84 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -270 0 1 {name=l4 sig_type=std_logic lab=P}
C {lab_pin.sym} 200 -210 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -240 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {RD1 630 ohm: P near 1.0 V, gain to P about 8} 240 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 500 320 0 0 {name=M2[42:0] W=5 L=0.2 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 290 0 1 {name=l7 sig_type=std_logic lab=X}
C {lab_pin.sym} 520 350 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 320 0 0 {name=l9 sig_type=std_logic lab=G2}
T {M2 43 unit fingers: with MQ, the S2 side of the M1 null; 37 fewer than before free 0.2 pF at S2} 610 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 760 500 0 0 {name=M3[11:0] W=5 L=0.2 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 470 0 1 {name=l10 sig_type=std_logic lab=X}
C {lab_pin.sym} 780 530 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 500 0 0 {name=l12 sig_type=std_logic lab=G3}
T {M3 12 unit fingers: (gm2 + gmQ) / gm3 near 6.7 sets the M1 null at OUT} 870 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 880 220 0 0 {name=MC W=100 L=0.15 nf=20 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 190 0 1 {name=l13 sig_type=std_logic lab=Q}
C {lab_pin.sym} 900 250 0 1 {name=l14 sig_type=std_logic lab=X}
C {lab_pin.sym} 860 220 0 0 {name=l15 sig_type=std_logic lab=VBC}
T {MC 20 x 5/0.15: cascode at M2's current per finger ratio; keeps the swing of Q off S2} 990 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 880 -420 0 0 {name=MQ W=310 L=0.15 nf=62 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -390 0 1 {name=l16 sig_type=std_logic lab=Y}
C {lab_pin.sym} 900 -450 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 -420 0 0 {name=l18 sig_type=std_logic lab=GQ}
T {MQ 62 x 5/0.15 on GQ, AC from S2: 4.3 mA at 7 Iref/4 a finger, reused as canceller gm; unit of the cascoded VBQ replica} 990 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 880 -260 0 0 {name=MQC W=310 L=0.15 nf=62 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -230 0 1 {name=l19 sig_type=std_logic lab=Q}
C {lab_pin.sym} 900 -290 0 1 {name=l20 sig_type=std_logic lab=Y}
C {lab_pin.sym} 860 -260 0 0 {name=l21 sig_type=std_logic lab=VBP}
T {MQC 62 x 5/0.15: cascode at MQ's density, gate on VBP like the replica's MRQC, so Y sits one RP drop below VDD and MQ's Cgd sees no Miller gain} 990 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1180 80 0 0 {name=MQD W=90 L=0.2 nf=18 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 50 0 1 {name=l22 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1200 110 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 80 0 0 {name=l24 sig_type=std_logic lab=QG}
T {MQD 18 x 5/0.2, gate on a third of the swing at Q: 2 fewer fingers than the first cut raise A' for gain, and M2's fall holds 2 dB at ss_hot} 1290 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 740 -90 0 0 {name=RF L=10 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 740 -120 0 1 {name=l25 sig_type=std_logic lab=S2}
C {lab_pin.sym} 740 -60 0 0 {name=l26 sig_type=std_logic lab=Q}
C {lab_pin.sym} 720 -90 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {RF 2.6 kohm: Q DC = VGS2; its Miller part lifts the input conductance at 1 GHz for the match behind the pad} 780 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1740 240 0 0 {name=M4 W=250 L=0.2 nf=50 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 210 0 1 {name=l28 sig_type=std_logic lab=OUTI}
C {lab_pin.sym} 1760 270 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 240 0 0 {name=l30 sig_type=std_logic lab=G4}
T {M4 50 x 5/0.2 at M2's density: 3.0 mA; gm4 near a third of gm5 A' keeps M2's fall above 2 dB} 1850 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1740 -120 0 0 {name=M5 W=49.5 L=0.45 nf=9 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 -150 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 -90 0 1 {name=l32 sig_type=std_logic lab=OUTI}
C {lab_pin.sym} 1720 -120 0 0 {name=l33 sig_type=std_logic lab=G5}
T {M5 follower 9 x 5.5/0.45 at 9 Iref/4 a finger (0.8 mA): gm5 A' sets the Q path's gain with A' lower} 1850 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1480 -300 0 0 {name=M7 W=90 L=0.3 nf=18 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 -270 0 1 {name=l34 sig_type=std_logic lab=OUTI}
C {lab_pin.sym} 1500 -330 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 -300 0 0 {name=l36 sig_type=std_logic lab=G7}
T {M7 18 x 5/0.3, gate AC-coupled from S2 with its DC from the servo: supplies what M4 draws beyond M5, and its gm joins M4's, so the trough of OUTI no longer waits on M5 alone; shorter M7 moved G7 and the servo's offset took M5's current} 1590 -330 0 0 0.2 0.2 {}
T {C_S, C_T, C5, C_OUT, the MQ coupling and the MQD divider are in jw_couple. G2 and G4 are S2, and G3 is S3, through the gate resistance in the macro.} 40 560 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=IN}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=P}
C {ipin.sym} -300 -80 0 0 {name=p5 lab=G1}
C {ipin.sym} -300 -50 0 0 {name=p6 lab=G2}
C {ipin.sym} -300 -20 0 0 {name=p7 lab=G3}
C {ipin.sym} -300 10 0 0 {name=p8 lab=G4}
C {iopin.sym} -300 40 0 0 {name=p9 lab=S2}
C {iopin.sym} -300 70 0 0 {name=p10 lab=Q}
C {ipin.sym} -300 100 0 0 {name=p11 lab=G5}
C {opin.sym} -300 130 0 0 {name=p12 lab=OUTI}
C {ipin.sym} -300 160 0 0 {name=p13 lab=GQ}
C {ipin.sym} -300 190 0 0 {name=p14 lab=QG}
C {ipin.sym} -300 220 0 0 {name=p15 lab=VBP}
C {ipin.sym} -300 250 0 0 {name=p16 lab=VBC}
C {ipin.sym} -300 280 0 0 {name=p17 lab=G7}
