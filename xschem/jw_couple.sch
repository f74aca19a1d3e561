v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CS model=cap_mim_m3_1 W=30 L=30 MF=16 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=S2}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=IN}
T {C_S 28.8 pF: S2 keeps the swing at 100 MHz against the lower Miller resistance of RF; bottom plate on IN} 40 40 0 0 0.2 0.2 {}
C {capa.sym} 260 0 0 0 {name=CBS value=247f}
C {lab_pin.sym} 260 -30 0 1 {name=l3 sig_type=std_logic lab=IN}
C {lab_pin.sym} 260 30 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {estimate: C_S bottom plate, 12 aF/um2 plus fringe} 300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 0 0 0 {name=CT model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l5 sig_type=std_logic lab=S3}
C {lab_pin.sym} 520 30 0 0 {name=l6 sig_type=std_logic lab=P}
T {C_T 3.6 pF: 25x the gate and Miller load of M3; bottom plate on P} 560 40 0 0 0.2 0.2 {}
C {capa.sym} 780 0 0 0 {name=CBT value=30f}
C {lab_pin.sym} 780 -30 0 1 {name=l7 sig_type=std_logic lab=P}
C {lab_pin.sym} 780 30 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {estimate: C_T bottom plate} 820 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 0 0 0 {name=RT L=18.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 -30 0 1 {name=l9 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1040 30 0 0 {name=l10 sig_type=std_logic lab=S3}
C {lab_pin.sym} 1020 0 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {R_T 20 kohm: S3 takes the DC of S2; corner with C_T 2 MHz} 1080 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=C5 model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l12 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1300 30 0 0 {name=l13 sig_type=std_logic lab=G5}
T {C5 5.4 pF: 20x the bootstrapped gate load of M5; bottom plate on G5} 1340 40 0 0 0.2 0.2 {}
C {capa.sym} 0 260 0 0 {name=CB5 value=47f}
C {lab_pin.sym} 0 230 0 1 {name=l14 sig_type=std_logic lab=G5}
C {lab_pin.sym} 0 290 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {estimate: C5 bottom plate} 40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 260 0 0 {name=R5 L=18.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 260 230 0 1 {name=l16 sig_type=std_logic lab=VB5}
C {lab_pin.sym} 260 290 0 0 {name=l17 sig_type=std_logic lab=G5}
C {lab_pin.sym} 240 260 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {R5 20 kohm: G5 takes VB5; corner with C5 1.5 MHz} 300 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 260 0 0 {name=MT5N W=10 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 230 0 1 {name=l19 sig_type=std_logic lab=VB5}
C {lab_pin.sym} 500 260 0 0 {name=l20 sig_type=std_logic lab=CLP}
C {lab_pin.sym} 540 290 0 1 {name=l21 sig_type=std_logic lab=G5}
C {lab_pin.sym} 540 260 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {R5 bypass, n side: G5 follows VB5 while clamped} 560 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 260 0 0 {name=MT5P W=10 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 230 0 1 {name=l23 sig_type=std_logic lab=VB5}
C {lab_pin.sym} 760 260 0 0 {name=l24 sig_type=std_logic lab=CLPB}
C {lab_pin.sym} 800 290 0 1 {name=l25 sig_type=std_logic lab=G5}
C {lab_pin.sym} 800 260 0 1 {name=l26 sig_type=std_logic lab=VDD}
T {R5 bypass, p side: G5 sits near 1.4 V, where the nMOS alone barely conducts} 820 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 260 0 0 {name=COUT model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {lab_pin.sym} 1040 230 0 1 {name=l27 sig_type=std_logic lab=OUTI}
C {lab_pin.sym} 1040 290 0 0 {name=l28 sig_type=std_logic lab=OUT}
T {C_OUT 10.9 pF: 0.4 dB droop at 100 MHz into 500 ohm; bottom plate on OUT} 1080 300 0 0 0.2 0.2 {}
C {capa.sym} 1300 260 0 0 {name=CBO value=90f}
C {lab_pin.sym} 1300 230 0 1 {name=l29 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1300 290 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {estimate: C_OUT bottom plate} 1340 300 0 0 0.2 0.2 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 30 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 60 0 0 {name=p3 lab=IN}
C {iopin.sym} -300 90 0 0 {name=p4 lab=P}
C {iopin.sym} -300 120 0 0 {name=p5 lab=S2}
C {iopin.sym} -300 150 0 0 {name=p6 lab=S3}
C {iopin.sym} -300 180 0 0 {name=p7 lab=Q}
C {iopin.sym} -300 210 0 0 {name=p8 lab=G5}
C {iopin.sym} -300 240 0 0 {name=p9 lab=VB5}
C {iopin.sym} -300 270 0 0 {name=p10 lab=OUTI}
C {iopin.sym} -300 300 0 0 {name=p11 lab=OUT}
C {ipin.sym} -300 330 0 0 {name=p12 lab=CLP}
C {ipin.sym} -300 360 0 0 {name=p13 lab=CLPB}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MTFN W=10 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l31 sig_type=std_logic lab=Q}
C {lab_pin.sym} -20 600 0 0 {name=l32 sig_type=std_logic lab=CLP}
C {lab_pin.sym} 20 630 0 1 {name=l33 sig_type=std_logic lab=S2}
C {lab_pin.sym} 20 600 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {RF bypass while clamped: S2 takes its DC from Q at once, not through RF and C_S} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MTFP W=10 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l35 sig_type=std_logic lab=Q}
C {lab_pin.sym} 380 600 0 0 {name=l36 sig_type=std_logic lab=CLPB}
C {lab_pin.sym} 420 630 0 1 {name=l37 sig_type=std_logic lab=S2}
C {lab_pin.sym} 420 600 0 1 {name=l38 sig_type=std_logic lab=VDD}
T {equal widths: edge coupling cancels} 440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MTTN W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l39 sig_type=std_logic lab=S2}
C {lab_pin.sym} 780 600 0 0 {name=l40 sig_type=std_logic lab=CLP}
C {lab_pin.sym} 820 630 0 1 {name=l41 sig_type=std_logic lab=S3}
C {lab_pin.sym} 820 600 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {R_T bypass while clamped: S3 follows S2. An nfet alone: at S2 level a pMOS barely conducts at ss_cold; 4 um keeps the S3 load near 3 fF} 840 640 0 0 0.2 0.2 {}
T {jw_couple: coupling network} -300 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=CQ model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
C {lab_pin.sym} 0 870 0 1 {name=l100 sig_type=std_logic lab=S2}
C {lab_pin.sym} 0 930 0 0 {name=l101 sig_type=std_logic lab=GQ}
T {C_Q 5.4 pF: 16x MQ's gate load, so MQ keeps 94 % of the S2 swing; bottom plate on GQ} 40 940 0 0 0.2 0.2 {}
C {capa.sym} 260 900 0 0 {name=CBQ value=47f}
C {lab_pin.sym} 260 870 0 1 {name=l102 sig_type=std_logic lab=GQ}
C {lab_pin.sym} 260 930 0 0 {name=l103 sig_type=std_logic lab=VSS}
T {estimate: C_Q bottom plate} 300 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 900 0 0 {name=RQ L=18.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 520 870 0 1 {name=l104 sig_type=std_logic lab=VBQ}
C {lab_pin.sym} 520 930 0 0 {name=l105 sig_type=std_logic lab=GQ}
C {lab_pin.sym} 500 900 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {R_Q 20 kohm: GQ takes VBQ; corner with C_Q 1.5 MHz} 560 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MTQN W=10 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l107 sig_type=std_logic lab=VBQ}
C {lab_pin.sym} 820 930 0 1 {name=l108 sig_type=std_logic lab=GQ}
C {lab_pin.sym} 780 900 0 0 {name=l109 sig_type=std_logic lab=CLP}
C {lab_pin.sym} 820 900 0 1 {name=l110 sig_type=std_logic lab=VSS}
T {R_Q bypass, n side: GQ follows VBQ while clamped} 910 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 900 0 0 {name=MTQP W=10 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 930 0 1 {name=l111 sig_type=std_logic lab=GQ}
C {lab_pin.sym} 1120 870 0 1 {name=l112 sig_type=std_logic lab=VBQ}
C {lab_pin.sym} 1080 900 0 0 {name=l113 sig_type=std_logic lab=CLPB}
C {lab_pin.sym} 1120 900 0 1 {name=l114 sig_type=std_logic lab=VDD}
T {p side: GQ sits near 0.8 V} 1210 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 900 0 0 {name=MTQS W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 870 0 1 {name=l115 sig_type=std_logic lab=GQ}
C {lab_pin.sym} 1420 930 0 1 {name=l116 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1380 900 0 0 {name=l117 sig_type=std_logic lab=WK}
C {lab_pin.sym} 1420 900 0 1 {name=l118 sig_type=std_logic lab=VSS}
T {C_Q shorted for the wake pulse: GQ, and VBQ through the bypass, fall from VDD to S2's level with no kick into S2, and the replica then charges GQ from below; 5 um empties C_Q within the pulse and adds about 4 fF of junction and overlap at S2} 1460 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=CQ1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 1 {name=l115 sig_type=std_logic lab=Q}
C {lab_pin.sym} 0 1230 0 0 {name=l116 sig_type=std_logic lab=QG}
T {C_Q1 0.13 pF and C_Q2 with MQD's gate: QG carries a third of the swing at Q; bottom plate on QG} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1200 0 0 {name=CQ2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 1170 0 1 {name=l117 sig_type=std_logic lab=QG}
C {lab_pin.sym} 520 1230 0 0 {name=l118 sig_type=std_logic lab=VSS}
T {C_Q2 0.2 pF; bottom plate on VSS} 560 1240 0 0 0.2 0.2 {}
C {capa.sym} 260 1200 0 0 {name=CBQ1 value=3f}
C {lab_pin.sym} 260 1170 0 1 {name=l119 sig_type=std_logic lab=QG}
C {lab_pin.sym} 260 1230 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {estimate: C_Q1 bottom plate} 300 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 1200 0 0 {name=RQG L=183 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 1170 0 1 {name=l121 sig_type=std_logic lab=Q}
C {lab_pin.sym} 800 1230 0 0 {name=l122 sig_type=std_logic lab=QG}
C {lab_pin.sym} 780 1200 0 0 {name=l123 sig_type=std_logic lab=VSS}
T {R_QG 200 kohm: QG takes Q's DC, so MQD stays a diode at DC; its noise at 100 MHz is shunted by the divider} 840 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1200 0 0 {name=MTGN W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1170 0 1 {name=l124 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1120 1230 0 1 {name=l125 sig_type=std_logic lab=QG}
C {lab_pin.sym} 1080 1200 0 0 {name=l126 sig_type=std_logic lab=CLP}
C {lab_pin.sym} 1120 1200 0 1 {name=l127 sig_type=std_logic lab=VSS}
T {R_QG bypass while clamped: QG settles with Q; 2 um keeps Q's load small} 1210 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1200 0 0 {name=MTGP W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1230 0 1 {name=l128 sig_type=std_logic lab=QG}
C {lab_pin.sym} 1420 1170 0 1 {name=l129 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1380 1200 0 0 {name=l130 sig_type=std_logic lab=CLPB}
C {lab_pin.sym} 1420 1200 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {iopin.sym} -300 390 0 0 {name=p14 lab=GQ}
C {iopin.sym} -300 420 0 0 {name=p15 lab=QG}
C {ipin.sym} -300 450 0 0 {name=p16 lab=VBQ}
C {ipin.sym} -300 480 0 0 {name=p17 lab=WK}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1500 0 0 {name=C7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1470 0 1 {name=l7001 sig_type=std_logic lab=S2}
C {lab_pin.sym} 0 1530 0 0 {name=l7002 sig_type=std_logic lab=G7A}
T {C7 1.8 pF: several times M7's gate load; through R7 it loads the servo like part of CC, and at 5.4 pF it slowed G7 past the clamp hold at ss_cold; bottom plate on G7A, off the input} 40 1540 0 0 0.2 0.2 {}
C {capa.sym} 260 1500 0 0 {name=CB7 value=16f}
C {lab_pin.sym} 260 1470 0 1 {name=l7003 sig_type=std_logic lab=G7A}
C {lab_pin.sym} 260 1530 0 0 {name=l7004 sig_type=std_logic lab=VSS}
T {estimate: C7 bottom plate} 300 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 1500 0 0 {name=R7 L=18.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 520 1470 0 1 {name=l7005 sig_type=std_logic lab=G7}
C {lab_pin.sym} 520 1530 0 0 {name=l7006 sig_type=std_logic lab=G7A}
C {lab_pin.sym} 500 1500 0 0 {name=l7007 sig_type=std_logic lab=VSS}
T {R7 20 kohm: G7A takes the servo's G7; its noise current into S2 is 0.25 % of the source's} 560 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=MT7N W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1470 0 1 {name=l7008 sig_type=std_logic lab=G7}
C {lab_pin.sym} 780 1500 0 0 {name=l7009 sig_type=std_logic lab=CLP}
C {lab_pin.sym} 820 1530 0 1 {name=l7010 sig_type=std_logic lab=G7A}
C {lab_pin.sym} 820 1500 0 1 {name=l7011 sig_type=std_logic lab=VSS}
T {R7 bypass, n side: G7A follows the servo's slew while clamped} 840 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1500 0 0 {name=MT7P W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1470 0 1 {name=l7012 sig_type=std_logic lab=G7}
C {lab_pin.sym} 1080 1500 0 0 {name=l7013 sig_type=std_logic lab=CLPB}
C {lab_pin.sym} 1120 1530 0 1 {name=l7014 sig_type=std_logic lab=G7A}
C {lab_pin.sym} 1120 1500 0 1 {name=l7015 sig_type=std_logic lab=VDD}
T {p side: G7 runs from 0.3 V to VDD over the wake} 1140 1540 0 0 0.2 0.2 {}
C {iopin.sym} -300 510 0 0 {name=p18 lab=G7}
C {iopin.sym} -300 540 0 0 {name=p19 lab=G7A}
