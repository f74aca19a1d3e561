v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jw_core: two-fold noise-cancelling amplifier with a complementary canceller} 40 -860 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 200 -520 2 0 {name=RD1 L=9.84 model=res_high_po_5p73 spiceprefix=X mult=1}
T {RD1 630 ohm: P near 1.0 V, gain to P about 8} 270 -540 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet3_01v8.sym} 180 -200 0 0 {name=M1 W=50 L=0.15 nf=10 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M1 10 x 5/0.15: about 1.2 mA; gm + gmb 14 mS and
the Miller part of RF make the 50 ohm match} 250 -220 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet3_01v8.sym} 880 -600 0 0 {name=MQ W=310 L=0.15 nf=62 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MQ 62 x 5/0.15 on GQ, AC from S2: 4.3 mA at 7
Iref/4 a finger, reused as canceller gm; unit of
the cascoded VBQ replica} 950 -620 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet3_01v8.sym} 880 -480 0 0 {name=MQC W=310 L=0.15 nf=62 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MQC 62 x 5/0.15: cascode at MQ's density, gate
on VBP like the replica's MRQC, so Y sits one RP
drop below VDD and MQ's Cgd sees no Miller gain} 950 -500 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet3_01v8.sym} 880 -200 0 0 {name=MC W=100 L=0.15 nf=20 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MC 20 x 5/0.15: cascode at M2's current per
finger ratio; keeps the swing of Q off S2} 950 -220 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet3_01v8.sym} 880 100 0 0 {name=M2[42:0] W=5 L=0.2 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M2 43 unit fingers: with MQ, the S2 side of the
M1 null; 37 fewer than before free 0.2 pF at S2} 950 80 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1380 100 0 0 {name=M3[11:0] W=5 L=0.2 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M3 12 unit fingers: (gm2 + gmQ) / gm3 near 6.7
sets the M1 null at OUT; drains on X3, joined
to X in high gain by SA in jw_step} 1450 80 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1580 -310 0 0 {name=MQD W=90 L=0.2 nf=18 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MQD 18 x 5/0.2, gate on a third of the swing at
Q: 2 fewer fingers than the first cut raise A'
for gain, and M2's fall holds 2 dB at ss_hot} 1650 -330 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 -370 0 0 {name=RF L=8 model=res_high_po_1p41 spiceprefix=X mult=1}
T {RF 2.1 kohm (8 um): Q DC = VGS2; its Miller part
lifts the input conductance at 1 GHz for the
match behind the pad} 770 -390 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1880 -600 0 0 {name=M7 W=90 L=0.3 nf=18 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {M7 18 x 5/0.3, gate AC-coupled from S2 with its
DC from the servo: supplies what M4 draws beyond
M5, and its gm joins M4's, so the trough of OUTI
no longer waits on M5 alone; shorter M7 moved G7
and the servo's offset took M5's current} 1950 -620 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2380 -600 0 0 {name=M5 W=49.5 L=0.45 nf=9 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M5 follower 9 x 5.5/0.45 at 9 Iref/4 a finger
(0.8 mA): gm5 A' sets the Q path's gain with A'
lower} 2450 -620 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2380 100 0 0 {name=M4 W=250 L=0.2 nf=50 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M4 50 x 5/0.2 at M2's density: 3.0 mA; gm4 near
a third of gm5 A' keeps M2's fall above 2 dB} 2450 80 0 0 0.18 0.18 {}
N 100 -720 2400 -720 {lab=VDD}
C {lab_pin.sym} 100 -720 0 0 {name=l1 sig_type=std_logic lab=VDD}
N 100 560 2400 560 {lab=VSS}
C {lab_pin.sym} 100 560 0 0 {name=l2 sig_type=std_logic lab=VSS}
N 200 -720 200 -550 {lab=VDD}
C {lab_pin.sym} 220 -520 0 1 {name=l3 sig_type=std_logic lab=VSS}
N 200 -490 200 -230 {lab=P}
C {lab_pin.sym} 200 -360 0 1 {name=l4 sig_type=std_logic lab=P}
C {lab_pin.sym} 160 -200 0 0 {name=l5 sig_type=std_logic lab=G1}
N 200 -170 200 0 {lab=IN}
C {lab_pin.sym} 200 0 0 1 {name=l6 sig_type=std_logic lab=IN}
N 900 -720 900 -630 {lab=VDD}
C {lab_pin.sym} 860 -600 0 0 {name=l7 sig_type=std_logic lab=GQ}
N 900 -570 900 -510 {lab=Y}
C {lab_pin.sym} 900 -540 0 1 {name=l8 sig_type=std_logic lab=Y}
C {lab_pin.sym} 860 -480 0 0 {name=l9 sig_type=std_logic lab=VBP}
N 900 -450 900 -230 {lab=Q}
C {lab_pin.sym} 860 -200 0 0 {name=l10 sig_type=std_logic lab=VBC}
N 900 -170 900 70 {lab=X}
C {lab_pin.sym} 900 -40 0 1 {name=l11 sig_type=std_logic lab=X}
C {lab_pin.sym} 860 100 0 0 {name=l12 sig_type=std_logic lab=G2}
N 900 130 900 560 {lab=VSS}
N 1400 0 1400 70 {lab=X3}
C {lab_pin.sym} 1400 0 0 1 {name=l22 sig_type=std_logic lab=X3}
C {lab_pin.sym} 1360 100 0 0 {name=l13 sig_type=std_logic lab=G3}
N 1400 130 1400 560 {lab=VSS}
N 700 -340 900 -340 {lab=Q}
C {lab_pin.sym} 900 -340 0 1 {name=l14 sig_type=std_logic lab=Q}
C {lab_pin.sym} 700 -400 0 0 {name=l15 sig_type=std_logic lab=S2}
C {lab_pin.sym} 680 -370 0 0 {name=l16 sig_type=std_logic lab=VSS}
N 900 -400 1600 -400 {lab=Q}
N 1600 -400 1600 -340 {lab=Q}
C {lab_pin.sym} 1560 -310 0 0 {name=l17 sig_type=std_logic lab=QG}
N 1600 -280 1600 560 {lab=VSS}
N 1900 -720 1900 -630 {lab=VDD}
C {lab_pin.sym} 1860 -600 0 0 {name=l18 sig_type=std_logic lab=G7}
N 2400 -720 2400 -630 {lab=VDD}
C {lab_pin.sym} 2360 -600 0 0 {name=l19 sig_type=std_logic lab=G5}
N 1900 -570 1900 -500 {lab=OUTI}
N 1900 -500 2400 -500 {lab=OUTI}
N 2400 -570 2400 70 {lab=OUTI}
C {lab_pin.sym} 2400 -200 0 1 {name=l20 sig_type=std_logic lab=OUTI}
C {lab_pin.sym} 2360 100 0 0 {name=l21 sig_type=std_logic lab=G4}
N 2400 130 2400 560 {lab=VSS}
T {C_S, C_T, C5, C_OUT, the MQ coupling and the MQD divider are in jw_couple. G2 and G4 are S2, and G3 is S3, through the gate resistance in the macro.} 40 680 0 0 0.2 0.2 {}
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
C {iopin.sym} -300 310 0 0 {name=p18 lab=X}
C {iopin.sym} -300 340 0 0 {name=p19 lab=X3}
