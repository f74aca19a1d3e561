v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jw_step: switches of the gain-step mode} 40 -860 0 0 0.3 0.3 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=X}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=X3}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=S2}
C {iopin.sym} -300 -50 0 0 {name=p6 lab=Q}
C {iopin.sym} -300 -20 0 0 {name=p7 lab=G5}
C {iopin.sym} -300 10 0 0 {name=p8 lab=OUT}
C {ipin.sym} -300 40 0 0 {name=p9 lab=GL}
C {ipin.sym} -300 70 0 0 {name=p10 lab=GH}
T {M3 out of the signal path, its current kept} 40 -640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -500 0 0 {name=SA L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -530 0 1 {name=l1 lab=X3}
C {lab_pin.sym} 80 -500 0 0 {name=l2 lab=GH}
C {lab_pin.sym} 120 -470 0 1 {name=l3 lab=X}
C {lab_pin.sym} 120 -500 0 1 {name=l4 lab=VSS}
T {SA 8 x 5/0.15 from M3's drains to X, on in high gain: 38 ohm, a tenth of a dB of gain; 10 um lost 0.33 dB} 170 -520 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -300 0 0 {name=SB L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -330 0 1 {name=l5 lab=XR}
C {lab_pin.sym} 80 -300 0 0 {name=l6 lab=GL}
C {lab_pin.sym} 120 -270 0 1 {name=l7 lab=X}
C {lab_pin.sym} 120 -300 0 1 {name=l8 lab=VSS}
T {SB as SA, so M3R sits at M3's drain voltage} 170 -320 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -100 0 0 {name=M3R[11:0] L=0.2 W=5 nf=1 mult=1 ad=0.725 pd=5.29 as=0.725 ps=5.29 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l9 lab=XR}
C {lab_pin.sym} 80 -100 0 0 {name=l10 lab=S3F}
C {lab_pin.sym} 120 -70 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 120 -100 0 1 {name=l12 lab=VSS}
T {M3R 12 x 5/0.2, M3's unit and count at M3's VGS: takes M3's current from X in low gain, so Q stays; diffusion as M3's in the drawn row, where the extraction puts no diffusion resistance} 170 -120 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 100 0 0 {name=RF3 L=18.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 70 0 1 {name=l13 lab=S2}
C {lab_pin.sym} 100 130 0 1 {name=l14 lab=S3F}
C {lab_pin.sym} 80 100 0 0 {name=l15 lab=VSS}
T {RF3 19 kohm with CF3: S2's DC, which is S3's, without its signal (35 ns)} 170 80 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 300 0 0 {name=CF3 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 100 270 0 1 {name=l16 lab=S3F}
C {lab_pin.sym} 100 330 0 1 {name=l17 lab=VSS}
T {CF3 1.8 pF, bottom plate on VSS} 170 280 0 0 0.18 0.18 {}
T {Feedback beside RF: keeps the input's real part with M3 out} 1300 -640 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -500 0 0 {name=CA W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1400 -530 0 1 {name=l18 lab=Q}
C {lab_pin.sym} 1400 -470 0 1 {name=l19 lab=A}
T {CA 1.8 pF: Q to A} 1470 -520 0 0 0.18 0.18 {}
C {capa.sym} 1400 -300 0 0 {name=CBA m=1 value=16f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 -330 0 1 {name=l20 lab=A}
C {lab_pin.sym} 1400 -270 0 1 {name=l21 lab=VSS}
T {estimate: CA's bottom plate} 1470 -320 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 -100 0 0 {name=RA L=18.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -130 0 1 {name=l22 lab=A}
C {lab_pin.sym} 1400 -70 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1380 -100 0 0 {name=l24 lab=VSS}
T {RA holds A at VSS, so SP switches at 0 V} 1470 -120 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=SP L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l25 lab=A}
C {lab_pin.sym} 1380 100 0 0 {name=l26 lab=GL}
C {lab_pin.sym} 1420 130 0 1 {name=l27 lab=B}
C {lab_pin.sym} 1420 100 0 1 {name=l28 lab=VSS}
T {SP 2 x 5/0.15 at 0 V: 85 ohm; across Q and S2 at 0.8 V a transmission gate read 1.7 kohm at ss_cold} 1470 80 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 300 0 0 {name=RB L=18.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 270 0 1 {name=l29 lab=B}
C {lab_pin.sym} 1400 330 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 1380 300 0 0 {name=l31 lab=VSS}
T {RB holds B at VSS} 1470 280 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1400 500 0 0 {name=RP L=4 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 470 0 1 {name=l32 lab=B}
C {lab_pin.sym} 1400 530 0 1 {name=l33 lab=BP}
C {lab_pin.sym} 1380 500 0 0 {name=l34 lab=VSS}
T {RP 300 ohm: with SP and the coupling the path is about 470 ohm at 500 MHz} 1470 480 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 700 0 0 {name=CB W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1400 670 0 1 {name=l35 lab=S2}
C {lab_pin.sym} 1400 730 0 1 {name=l36 lab=BP}
T {CB 1.8 pF: BP to S2} 1470 680 0 0 0.18 0.18 {}
C {capa.sym} 1400 900 0 0 {name=CBB m=1 value=16f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 870 0 1 {name=l37 lab=BP}
C {lab_pin.sym} 1400 930 0 1 {name=l38 lab=VSS}
T {estimate: CB's bottom plate} 1470 880 0 0 0.18 0.18 {}
T {G5 divider: G5 follows OUTI down, so M5 carries no more current} 2600 -640 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 -500 0 0 {name=C5L W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2700 -530 0 1 {name=l39 lab=G5}
C {lab_pin.sym} 2700 -470 0 1 {name=l40 lab=G5L}
T {C5L 1.8 pF: G5 carries 0.75 of Q's swing with C5} 2770 -520 0 0 0.18 0.18 {}
C {capa.sym} 2700 -300 0 0 {name=CB5L m=1 value=16f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2700 -330 0 1 {name=l41 lab=G5L}
C {lab_pin.sym} 2700 -270 0 1 {name=l42 lab=VSS}
T {estimate: C5L's bottom plate} 2770 -320 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -100 0 0 {name=S5 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -130 0 1 {name=l43 lab=G5L}
C {lab_pin.sym} 2680 -100 0 0 {name=l44 lab=GL}
C {lab_pin.sym} 2720 -70 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 2720 -100 0 1 {name=l46 lab=VSS}
T {S5 4 x 5/0.15: 46 ohm against C5L's 177 ohm at 500 MHz} 2770 -120 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2700 100 0 0 {name=R5L L=18.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2700 70 0 1 {name=l47 lab=G5L}
C {lab_pin.sym} 2700 130 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 2680 100 0 0 {name=l49 lab=VSS}
T {R5L holds G5L at VSS in high gain} 2770 80 0 0 0.18 0.18 {}
T {Output shunt: OUT rests at 0 V} 2600 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2700 450 0 0 {name=RO1 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2700 420 0 1 {name=l50 lab=OUT}
C {lab_pin.sym} 2700 480 0 1 {name=l51 lab=OL}
C {lab_pin.sym} 2680 450 0 0 {name=l52 lab=VSS}
T {RO1, RO2 130 ohm each, 65 ohm together: poly sets the step, not the switch} 2770 430 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2700 650 0 0 {name=RO2 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2700 620 0 1 {name=l53 lab=OUT}
C {lab_pin.sym} 2700 680 0 1 {name=l54 lab=OL}
C {lab_pin.sym} 2680 650 0 0 {name=l55 lab=VSS}
T {} 2770 630 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 850 0 0 {name=SO L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 820 0 1 {name=l56 lab=OL}
C {lab_pin.sym} 2680 850 0 0 {name=l57 lab=GL}
C {lab_pin.sym} 2720 880 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 2720 850 0 1 {name=l59 lab=VSS}
T {SO 8 x 5/0.15: 23 ohm} 2770 830 0 0 0.18 0.18 {}
