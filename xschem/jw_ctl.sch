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
