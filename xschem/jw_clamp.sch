v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=OUT}
C {ipin.sym} -300 -140 0 0 {name=p4 lab=CLP}
C {ipin.sym} -300 -120 0 0 {name=p5 lab=CLPB}
T {gate driver} -60 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MCDP L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CLPB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=CG}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {edges about 1 ns on the clamp gate} 60 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MCDN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=CG}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=CLPB}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {half the pMOS width} 460 -40 0 0 0.2 0.2 {}
T {clamp} -60 150 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MC L=0.15 W=80 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l9 lab=OUT}
C {lab_pin.sym} -20 260 0 0 {name=l10 lab=CG}
C {lab_pin.sym} 20 290 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 260 0 1 {name=l12 lab=VSS}
T {about 15 ohm at ss_hot, under 0.1 pF off} 60 220 0 0 0.2 0.2 {}
C {capa.sym} 400 260 0 0 {name=CWCG m=1 value=5f}
C {lab_pin.sym} 400 230 0 1 {name=l13 lab=CG}
C {lab_pin.sym} 400 290 0 1 {name=l14 lab=VSS}
T {estimate: wire load} 440 220 0 0 0.2 0.2 {}
T {CLP is not used here: the driver takes CLPB, so the gate follows CLAMP} 0 380 0 0 0.2 0.2 {}
T {jw_clamp} -300 -260 0 0 0.4 0.4 {}
