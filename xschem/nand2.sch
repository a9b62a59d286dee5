v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 -300 0 0 {name=p1 lab=A}
C {devices/ipin.sym} 40 -260 0 0 {name=p2 lab=B}
C {devices/opin.sym} 40 -220 0 1 {name=p3 lab=Y}
C {devices/iopin.sym} 40 -180 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 40 -140 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MNA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {two in series, twice the unit width} 260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MNB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l5 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 700 0 0 0 {name=l6 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 740 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {two in series, twice the unit width} 780 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 0 0 0 {name=MPA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l9 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l10 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {unit pull-up, pmos about half as strong} 1300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 0 0 0 {name=MPB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 30 0 1 {name=l13 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l14 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1780 -30 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {unit pull-up, pmos about half as strong} 1820 40 0 0 0.2 0.2 {}
