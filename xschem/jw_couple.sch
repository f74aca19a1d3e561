v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CS model=cap_mim_m3_1 W=30 L=30 MF=11 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=S2}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=IN}
T {C_S 20 pF: 10x the Miller resistance corner below 100 MHz; bottom plate on IN} 40 40 0 0 0.2 0.2 {}
C {capa.sym} 260 0 0 0 {name=CBS value=170f}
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
