v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 -340 0 0 {name=p1 lab=D}
C {devices/ipin.sym} 40 -300 0 0 {name=p2 lab=CLK}
C {devices/opin.sym} 40 -260 0 1 {name=p3 lab=Q}
C {devices/opin.sym} 40 -220 0 1 {name=p4 lab=QN}
C {devices/iopin.sym} 40 -180 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 40 -140 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPC1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 1 {name=l1 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {local clock inverter} 260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MNC1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l5 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 700 0 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 740 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {local clock inverter} 780 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MNT1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l17 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 180 200 0 0 {name=l18 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 220 230 0 1 {name=l19 sig_type=std_logic lab=M1}
C {devices/lab_pin.sym} 220 200 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {master input gate, open while CLK is low} 260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 0 {name=MPT1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 230 0 1 {name=l21 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 700 200 0 0 {name=l22 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 740 170 0 1 {name=l23 sig_type=std_logic lab=M1}
C {devices/lab_pin.sym} 740 200 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {master input gate, open while CLK is low} 780 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 200 0 0 {name=MPM2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 230 0 1 {name=l25 sig_type=std_logic lab=M2}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l26 sig_type=std_logic lab=M1}
C {devices/lab_pin.sym} 1260 170 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 200 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {master forward inverter} 1300 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 200 0 0 {name=MNM2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 170 0 1 {name=l29 sig_type=std_logic lab=M2}
C {devices/lab_pin.sym} 1740 200 0 0 {name=l30 sig_type=std_logic lab=M1}
C {devices/lab_pin.sym} 1780 230 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 200 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {master forward inverter} 1820 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MPM3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 430 0 1 {name=l33 sig_type=std_logic lab=M3}
C {devices/lab_pin.sym} 180 400 0 0 {name=l34 sig_type=std_logic lab=M2}
C {devices/lab_pin.sym} 220 370 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 400 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {master keeper, minimum so the input gate overrides it} 260 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 400 0 0 {name=MNM3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 370 0 1 {name=l37 sig_type=std_logic lab=M3}
C {devices/lab_pin.sym} 700 400 0 0 {name=l38 sig_type=std_logic lab=M2}
C {devices/lab_pin.sym} 740 430 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 400 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {master keeper, minimum so the input gate overrides it} 780 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 400 0 0 {name=MNT2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 370 0 1 {name=l41 sig_type=std_logic lab=M3}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l42 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1260 430 0 1 {name=l43 sig_type=std_logic lab=M1}
C {devices/lab_pin.sym} 1260 400 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {master feedback gate, closed while CLK is low} 1300 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 400 0 0 {name=MPT2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 430 0 1 {name=l45 sig_type=std_logic lab=M3}
C {devices/lab_pin.sym} 1740 400 0 0 {name=l46 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 1780 370 0 1 {name=l47 sig_type=std_logic lab=M1}
C {devices/lab_pin.sym} 1780 400 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {master feedback gate, closed while CLK is low} 1820 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MNT3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 1 {name=l49 sig_type=std_logic lab=M2}
C {devices/lab_pin.sym} 180 600 0 0 {name=l50 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 220 630 0 1 {name=l51 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 220 600 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {slave input gate, open while CLK is high} 260 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 600 0 0 {name=MPT3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 630 0 1 {name=l53 sig_type=std_logic lab=M2}
C {devices/lab_pin.sym} 700 600 0 0 {name=l54 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 740 570 0 1 {name=l55 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 740 600 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {slave input gate, open while CLK is high} 780 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 600 0 0 {name=MPS2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 630 0 1 {name=l57 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l58 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 1260 570 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 600 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {slave forward inverter} 1300 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 600 0 0 {name=MNS2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 570 0 1 {name=l61 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 1740 600 0 0 {name=l62 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 1780 630 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 600 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {slave forward inverter} 1820 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=MPS3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 830 0 1 {name=l65 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 180 800 0 0 {name=l66 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 220 770 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 800 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {slave keeper, minimum so the input gate overrides it} 260 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 800 0 0 {name=MNS3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 770 0 1 {name=l69 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 700 800 0 0 {name=l70 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 740 830 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 800 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {slave keeper, minimum so the input gate overrides it} 780 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 800 0 0 {name=MNT4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 770 0 1 {name=l73 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l74 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 1260 830 0 1 {name=l75 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 1260 800 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {slave feedback gate, closed while CLK is high} 1300 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 800 0 0 {name=MPT4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 830 0 1 {name=l77 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 1740 800 0 0 {name=l78 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1780 770 0 1 {name=l79 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 1780 800 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {slave feedback gate, closed while CLK is high} 1820 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1000 0 0 {name=MPQ L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l81 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l82 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 220 970 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {output drives a predecoder or a write driver and wire} 260 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1000 0 0 {name=MNQ L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 970 0 1 {name=l85 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 700 1000 0 0 {name=l86 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 740 1030 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 1000 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {output drives a predecoder or a write driver and wire} 780 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1000 0 0 {name=MPQN L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1030 0 1 {name=l89 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l90 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 1260 970 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 1000 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {complement output, same load as Q} 1300 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1000 0 0 {name=MNQN L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 970 0 1 {name=l93 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 1740 1000 0 0 {name=l94 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 1780 1030 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 1000 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {complement output, same load as Q} 1820 1040 0 0 0.2 0.2 {}
