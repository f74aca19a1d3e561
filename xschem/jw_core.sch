v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=50 L=0.15 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=P}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=G1}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {M1 10 x 5/0.15: about 1.1 mA, gm+gmb 14 mS; the Miller part of RF completes the 50 ohm match} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 260 0 0 0 {name=RD1 L=9.84 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 260 -30 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 30 0 0 {name=l6 sig_type=std_logic lab=P}
C {lab_pin.sym} 240 0 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {RD1 630 ohm: P near 1.0 V, gain to P about 8} 300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M2[79:0] W=5 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l8 sig_type=std_logic lab=X}
C {lab_pin.sym} 500 0 0 0 {name=l9 sig_type=std_logic lab=G2}
C {lab_pin.sym} 540 30 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 0 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {M2 80 unit fingers near weak inversion: gm2 about 60 mS; L 0.2 keeps the S2 load small, flicker at 100 MHz stays inside the NF row} 560 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=M3[11:0] W=5 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l12 sig_type=std_logic lab=X}
C {lab_pin.sym} 760 0 0 0 {name=l13 sig_type=std_logic lab=G3}
C {lab_pin.sym} 800 30 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 0 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {M3 12 unit fingers: gm2/gm3 = 6.7 sets the M1 null at OUT with the stronger M4 path} 820 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MC W=170 L=0.15 nf=34 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l16 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1020 0 0 0 {name=l17 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1060 30 0 1 {name=l18 sig_type=std_logic lab=X}
C {lab_pin.sym} 1060 0 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {cascode 34 x 5/0.15: keeps the swing of Q off the drains of M2 and M3, so no Miller load at S2; VDS 0.4 V} 1080 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MQ W=270 L=0.3 nf=54 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 260 0 0 {name=l23 sig_type=std_logic lab=VBQ}
C {lab_pin.sym} 20 290 0 1 {name=l24 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 260 0 1 {name=l25 sig_type=std_logic lab=VDD}
T {Q load 54 x 5/0.3 from VBQ: 6.7 mA, VSD 1.0 V} 40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 260 0 0 {name=MQD W=25 L=0.2 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 230 0 1 {name=l26 sig_type=std_logic lab=Q}
C {lab_pin.sym} 240 260 0 0 {name=l27 sig_type=std_logic lab=Q}
C {lab_pin.sym} 280 290 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 260 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {5 unit fingers as a diode at VGS2: a fixed share of the Q current, and 5 mS that holds A near 20} 300 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 520 260 0 0 {name=RF L=27.9 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 520 230 0 1 {name=l30 sig_type=std_logic lab=Q}
C {lab_pin.sym} 520 290 0 0 {name=l31 sig_type=std_logic lab=S2}
C {lab_pin.sym} 500 260 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {RF 7.2 kohm: Q DC = VGS2; Miller part about 350 ohm at the input} 560 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 260 0 0 {name=M4 W=230 L=0.2 nf=46 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 230 0 1 {name=l33 sig_type=std_logic lab=OUTI}
C {lab_pin.sym} 760 260 0 0 {name=l34 sig_type=std_logic lab=G4}
C {lab_pin.sym} 800 290 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 260 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {M4 46 x 5/0.2 at the density of M2: 3.3 mA, carries signal around Q without its noise} 820 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 260 0 0 {name=M5 W=49.5 L=0.45 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 260 0 0 {name=l38 sig_type=std_logic lab=G5}
C {lab_pin.sym} 1060 290 0 1 {name=l39 sig_type=std_logic lab=OUTI}
C {lab_pin.sym} 1060 260 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {M5 follower 9 x 5.5/0.45: kept weak (0.5 mA, 5 mS) so M2 share falls more than 2 dB} 1080 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 260 0 0 {name=M7 W=90 L=0.3 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 230 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 260 0 0 {name=l42 sig_type=std_logic lab=G7}
C {lab_pin.sym} 1320 290 0 1 {name=l43 sig_type=std_logic lab=OUTI}
C {lab_pin.sym} 1320 260 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {M7 18 x 5/0.3 on G7, the servo line: supplies what M4 draws beyond M5, so I5 follows its own reference} 1340 300 0 0 0.2 0.2 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 30 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 60 0 0 {name=p3 lab=IN}
C {iopin.sym} -300 90 0 0 {name=p4 lab=P}
C {ipin.sym} -300 120 0 0 {name=p5 lab=G1}
C {ipin.sym} -300 150 0 0 {name=p6 lab=G2}
C {ipin.sym} -300 180 0 0 {name=p7 lab=G3}
C {ipin.sym} -300 210 0 0 {name=p8 lab=G4}
C {iopin.sym} -300 240 0 0 {name=p9 lab=S2}
C {iopin.sym} -300 270 0 0 {name=p10 lab=Q}
C {ipin.sym} -300 300 0 0 {name=p11 lab=G5}
C {opin.sym} -300 330 0 0 {name=p12 lab=OUTI}
C {ipin.sym} -300 360 0 0 {name=p13 lab=VBQ}
C {ipin.sym} -300 390 0 0 {name=p14 lab=VBC}
C {ipin.sym} -300 420 0 0 {name=p15 lab=G7}
T {jw_core: two-fold noise-cancelling amplifier} -300 -80 0 0 0.4 0.4 {}
