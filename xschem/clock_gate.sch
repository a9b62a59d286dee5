v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 -280 0 0 {name=p1 lab=WEB}
C {devices/ipin.sym} 40 -240 0 0 {name=p2 lab=CKB}
C {devices/opin.sym} 40 -200 0 1 {name=p3 lab=CKW}
C {devices/iopin.sym} 40 -160 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 40 -120 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPI L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=CKBN}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {local clock inverter for the latch} 260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MNI L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l5 sig_type=std_logic lab=CKBN}
C {devices/lab_pin.sym} 700 0 0 0 {name=l6 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 740 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 0 0 0 {name=MNT1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l9 sig_type=std_logic lab=L}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l10 sig_type=std_logic lab=CKBN}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l11 sig_type=std_logic lab=WEB}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {latch open while CKB is low, so WEB is held through the high phase} 1300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 0 0 0 {name=MPT1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -30 0 1 {name=l13 sig_type=std_logic lab=WEB}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l14 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 1780 30 0 1 {name=l15 sig_type=std_logic lab=L}
C {devices/lab_pin.sym} 1780 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MPL L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 200 0 0 {name=l18 sig_type=std_logic lab=L}
C {devices/lab_pin.sym} 220 230 0 1 {name=l19 sig_type=std_logic lab=WE}
C {devices/lab_pin.sym} 220 200 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {latch forward inverter, high in a write} 260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=MNL L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 170 0 1 {name=l21 sig_type=std_logic lab=WE}
C {devices/lab_pin.sym} 700 200 0 0 {name=l22 sig_type=std_logic lab=L}
C {devices/lab_pin.sym} 740 230 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 200 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1240 200 0 0 {name=MPF L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 170 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l26 sig_type=std_logic lab=WE}
C {devices/lab_pin.sym} 1260 230 0 1 {name=l27 sig_type=std_logic lab=LF}
C {devices/lab_pin.sym} 1260 200 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {keeper, minimum so the input gate overrides it} 1300 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 200 0 0 {name=MNF L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 170 0 1 {name=l29 sig_type=std_logic lab=LF}
C {devices/lab_pin.sym} 1740 200 0 0 {name=l30 sig_type=std_logic lab=WE}
C {devices/lab_pin.sym} 1780 230 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 200 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MNT2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 1 {name=l33 sig_type=std_logic lab=L}
C {devices/lab_pin.sym} 180 400 0 0 {name=l34 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 220 430 0 1 {name=l35 sig_type=std_logic lab=LF}
C {devices/lab_pin.sym} 220 400 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {keeper gate, closed while the input gate is open} 260 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 400 0 0 {name=MPT2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 370 0 1 {name=l37 sig_type=std_logic lab=LF}
C {devices/lab_pin.sym} 700 400 0 0 {name=l38 sig_type=std_logic lab=CKBN}
C {devices/lab_pin.sym} 740 430 0 1 {name=l39 sig_type=std_logic lab=L}
C {devices/lab_pin.sym} 740 400 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1240 400 0 0 {name=MPA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 370 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l42 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 1260 430 0 1 {name=l43 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 1260 400 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {nand of the clock and the latched write} 1300 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 400 0 0 {name=MPB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 370 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1740 400 0 0 {name=l46 sig_type=std_logic lab=WE}
C {devices/lab_pin.sym} 1780 430 0 1 {name=l47 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 1780 400 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MNA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 1 {name=l49 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 180 600 0 0 {name=l50 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 220 630 0 1 {name=l51 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 220 600 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 600 0 0 {name=MNB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 570 0 1 {name=l53 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 700 600 0 0 {name=l54 sig_type=std_logic lab=WE}
C {devices/lab_pin.sym} 740 630 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 600 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1240 600 0 0 {name=MPO L=0.15 W=2.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 570 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l58 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 1260 630 0 1 {name=l59 sig_type=std_logic lab=CKW}
C {devices/lab_pin.sym} 1260 600 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {16 data register clocks and wire, about 50 fF} 1300 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 600 0 0 {name=MNO L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 570 0 1 {name=l61 sig_type=std_logic lab=CKW}
C {devices/lab_pin.sym} 1740 600 0 0 {name=l62 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 1780 630 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 600 0 1 {name=l64 sig_type=std_logic lab=VSS}
