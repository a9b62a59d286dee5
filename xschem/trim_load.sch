v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -300 0 0 {name=p1 lab=RBL}
C {devices/ipin.sym} 40 -260 0 0 {name=p2 lab=TRIM}
C {devices/ipin.sym} 40 -220 0 0 {name=p3 lab=WE}
C {devices/iopin.sym} 40 -180 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 40 -140 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPN1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 1 {name=l1 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=TRIM}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {enable nor, series pull-up} 260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MPN2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 30 0 1 {name=l5 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 700 0 0 0 {name=l6 sig_type=std_logic lab=WE}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l7 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 740 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {enable nor, series pull-up} 780 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 0 0 0 {name=MNN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l9 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l10 sig_type=std_logic lab=TRIM}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {enable nor} 1300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 0 0 0 {name=MNN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -30 0 1 {name=l13 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l14 sig_type=std_logic lab=WE}
C {devices/lab_pin.sym} 1780 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {enable nor} 1820 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MPI L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 1 {name=l17 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 180 200 0 0 {name=l18 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 220 170 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 200 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {unit inverter for the keeper gate} 260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=MNI L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 170 0 1 {name=l21 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 700 200 0 0 {name=l22 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 740 230 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 200 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {unit inverter for the keeper gate} 780 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 200 0 0 {name=MSW L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 230 0 1 {name=l25 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l26 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1260 170 0 1 {name=l27 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1260 200 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {pmos switch passes the whole swing from VDD down to the trip point} 1300 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 200 0 0 {name=MKP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 230 0 1 {name=l29 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1740 200 0 0 {name=l30 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1780 170 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 200 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {keeps an idle unit at VDD, so joining RBL shares no charge} 1820 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 400 0 0 {name=CU W=1.6 L=1.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 200 370 0 1 {name=l33 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 200 430 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {unit load, about 12 mV of differential a code with the extracted replica bitline} 260 440 0 0 0.2 0.2 {}
