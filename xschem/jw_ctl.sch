v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=BIAS_EN}
C {ipin.sym} -300 -140 0 0 {name=p4 lab=CLAMP}
C {opin.sym} -300 -120 0 0 {name=p5 lab=EN}
C {opin.sym} -300 -100 0 0 {name=p6 lab=ENB}
C {opin.sym} -300 -80 0 0 {name=p7 lab=CLP}
C {opin.sym} -300 -60 0 0 {name=p8 lab=CLPB}
T {BIAS_EN buffer} -60 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MIE1P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=BIAS_EN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ENI}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {minimum input stage} 60 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MIE1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=ENI}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=BIAS_EN}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {half the pMOS width} 460 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MIE2P L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=ENI}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=EN}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VDD}
T {drives the power-down gates} 860 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MIE2N L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=EN}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=ENI}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSS}
T {half the pMOS width} 1260 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MIE3P L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=EN}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=ENB}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MIE3N L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=ENB}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=EN}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=VSS}
T {half the pMOS width} 2060 -40 0 0 0.2 0.2 {}
T {CLAMP buffer} -60 150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MIC1P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=CLAMP}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=CLI}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=VDD}
T {minimum input stage} 60 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 260 0 0 {name=MIC1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l29 lab=CLI}
C {lab_pin.sym} 380 260 0 0 {name=l30 lab=CLAMP}
C {lab_pin.sym} 420 290 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 420 260 0 1 {name=l32 lab=VSS}
T {half the pMOS width} 460 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 260 0 0 {name=MIC2P L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 780 260 0 0 {name=l34 lab=CLI}
C {lab_pin.sym} 820 290 0 1 {name=l35 lab=CLP}
C {lab_pin.sym} 820 260 0 1 {name=l36 lab=VDD}
T {drives bypass gates} 860 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 260 0 0 {name=MIC2N L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l37 lab=CLP}
C {lab_pin.sym} 1180 260 0 0 {name=l38 lab=CLI}
C {lab_pin.sym} 1220 290 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1220 260 0 1 {name=l40 lab=VSS}
T {half the pMOS width} 1260 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 260 0 0 {name=MIC3P L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1580 260 0 0 {name=l42 lab=CLP}
C {lab_pin.sym} 1620 290 0 1 {name=l43 lab=CLPB}
C {lab_pin.sym} 1620 260 0 1 {name=l44 lab=VDD}
T {and the clamp driver} 1660 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 260 0 0 {name=MIC3N L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 230 0 1 {name=l45 lab=CLPB}
C {lab_pin.sym} 1980 260 0 0 {name=l46 lab=CLP}
C {lab_pin.sym} 2020 290 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 2020 260 0 1 {name=l48 lab=VSS}
T {half the pMOS width} 2060 220 0 0 0.2 0.2 {}
T {estimates} -60 410 0 0 0.3 0.3 {}
C {capa.sym} 0 520 0 0 {name=CWENI m=1 value=5f}
C {lab_pin.sym} 0 490 0 1 {name=l49 lab=ENI}
C {lab_pin.sym} 0 550 0 1 {name=l50 lab=VSS}
T {estimate: wire load} 40 480 0 0 0.2 0.2 {}
C {capa.sym} 400 520 0 0 {name=CWCLI m=1 value=5f}
C {lab_pin.sym} 400 490 0 1 {name=l51 lab=CLI}
C {lab_pin.sym} 400 550 0 1 {name=l52 lab=VSS}
T {estimate: wire load} 440 480 0 0 0.2 0.2 {}
T {jw_ctl} -300 -260 0 0 0.4 0.4 {}
T {wake pulse} -60 670 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=MWD1P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 780 0 0 {name=l102 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 810 0 1 {name=l103 sig_type=std_logic lab=WDA}
C {lab_pin.sym} 20 780 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {EN inverted into the delay} 60 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 780 0 0 {name=MWD1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 750 0 1 {name=l105 sig_type=std_logic lab=WDA}
C {lab_pin.sym} 380 780 0 0 {name=l106 sig_type=std_logic lab=EN}
C {lab_pin.sym} 420 810 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 780 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 780 0 0 {name=RWD L=65 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 750 0 1 {name=l109 sig_type=std_logic lab=WDA}
C {lab_pin.sym} 800 810 0 1 {name=l110 sig_type=std_logic lab=WDC}
C {lab_pin.sym} 780 780 0 0 {name=l111 sig_type=std_logic lab=VSS}
T {R_W 60 kohm with C_W: the pulse is set by poly and MIM, not by device drive, so it moves little over the corners} 860 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 780 0 0 {name=CWD model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 750 0 1 {name=l112 sig_type=std_logic lab=WDC}
C {lab_pin.sym} 1200 810 0 1 {name=l113 sig_type=std_logic lab=VSS}
T {C_W 0.2 pF, bottom plate on VSS} 1260 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 780 0 0 {name=MWD2P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 750 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 780 0 0 {name=l115 sig_type=std_logic lab=WDC}
C {lab_pin.sym} 1620 810 0 1 {name=l116 sig_type=std_logic lab=WDD}
C {lab_pin.sym} 1620 780 0 1 {name=l117 sig_type=std_logic lab=VDD}
T {EN delayed} 1660 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 780 0 0 {name=MWD2N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 750 0 1 {name=l118 sig_type=std_logic lab=WDD}
C {lab_pin.sym} 1980 780 0 0 {name=l119 sig_type=std_logic lab=WDC}
C {lab_pin.sym} 2020 810 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 780 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=MWN1P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1040 0 0 {name=l123 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 1070 0 1 {name=l124 sig_type=std_logic lab=WKM}
C {lab_pin.sym} 20 1040 0 1 {name=l125 sig_type=std_logic lab=VDD}
T {NOR of ENB and the delayed EN: WK is high from EN rising until the delay ends, and never in power-down} 60 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1040 0 0 {name=MWN2P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1010 0 1 {name=l126 sig_type=std_logic lab=WKM}
C {lab_pin.sym} 380 1040 0 0 {name=l127 sig_type=std_logic lab=WDD}
C {lab_pin.sym} 420 1070 0 1 {name=l128 sig_type=std_logic lab=WK}
C {lab_pin.sym} 420 1040 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 1040 0 0 {name=MWNAN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1010 0 1 {name=l130 sig_type=std_logic lab=WK}
C {lab_pin.sym} 780 1040 0 0 {name=l131 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 820 1070 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1040 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1040 0 0 {name=MWNBN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1010 0 1 {name=l134 sig_type=std_logic lab=WK}
C {lab_pin.sym} 1180 1040 0 0 {name=l135 sig_type=std_logic lab=WDD}
C {lab_pin.sym} 1220 1070 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1040 0 1 {name=l137 sig_type=std_logic lab=VSS}
C {capa.sym} 400 1300 0 0 {name=CWWDC m=1 value=5f}
C {lab_pin.sym} 400 1270 0 1 {name=l140 sig_type=std_logic lab=WDC}
C {lab_pin.sym} 400 1330 0 1 {name=l141 sig_type=std_logic lab=VSS}
T {estimate: wire load} 440 1260 0 0 0.2 0.2 {}
C {opin.sym} -300 -40 0 0 {name=p9 lab=WK}
C {ipin.sym} -300 -20 0 0 {name=p10 lab=GAIN_LO}
C {opin.sym} -300 0 0 0 {name=p11 lab=GL}
C {opin.sym} -300 20 0 0 {name=p12 lab=GH}
T {GAIN_LO buffer} -60 1390 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MIG1P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l142 lab=VDD}
C {lab_pin.sym} -20 1500 0 0 {name=l143 lab=GAIN_LO}
C {lab_pin.sym} 20 1530 0 1 {name=l144 lab=GLB}
C {lab_pin.sym} 20 1500 0 1 {name=l145 lab=VDD}
T {minimum input stage} 60 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1500 0 0 {name=MIG1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=l146 lab=GLB}
C {lab_pin.sym} 380 1500 0 0 {name=l147 lab=GAIN_LO}
C {lab_pin.sym} 420 1530 0 1 {name=l148 lab=VSS}
C {lab_pin.sym} 420 1500 0 1 {name=l149 lab=VSS}
T {half the pMOS width} 460 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1500 0 0 {name=MIG2P L=0.15 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1470 0 1 {name=l150 lab=VDD}
C {lab_pin.sym} 780 1500 0 0 {name=l151 lab=GLB}
C {lab_pin.sym} 820 1530 0 1 {name=l152 lab=GL}
C {lab_pin.sym} 820 1500 0 1 {name=l153 lab=VDD}
T {GL drives about 0.2 pF of switch gates} 860 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=MIG2N L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=l154 lab=GL}
C {lab_pin.sym} 1180 1500 0 0 {name=l155 lab=GLB}
C {lab_pin.sym} 1220 1530 0 1 {name=l156 lab=VSS}
C {lab_pin.sym} 1220 1500 0 1 {name=l157 lab=VSS}
T {half the pMOS width} 1260 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1500 0 0 {name=MIG3P L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 1 {name=l158 lab=VDD}
C {lab_pin.sym} 1580 1500 0 0 {name=l159 lab=GL}
C {lab_pin.sym} 1620 1530 0 1 {name=l160 lab=GH}
C {lab_pin.sym} 1620 1500 0 1 {name=l161 lab=VDD}
T {GH drives SA, 0.1 pF} 1660 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=MIG3N L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 1 {name=l162 lab=GH}
C {lab_pin.sym} 1980 1500 0 0 {name=l163 lab=GL}
C {lab_pin.sym} 2020 1530 0 1 {name=l164 lab=VSS}
C {lab_pin.sym} 2020 1500 0 1 {name=l165 lab=VSS}
T {half the pMOS width} 2060 1460 0 0 0.2 0.2 {}
T {GL is high in low gain. GH, its inverse, follows one stage later, so M3's replica joins X just before M3 leaves it.} -60 1620 0 0 0.2 0.2 {}
