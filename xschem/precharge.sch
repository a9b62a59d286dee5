v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -260 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} 40 -220 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} 40 -180 0 0 {name=p3 lab=PREB}
C {devices/iopin.sym} 40 -140 0 0 {name=p4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPBL L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 1 {name=l1 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=PREB}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {restores a written-low 35 fF bitline in 1.2 ns at ss} 260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MPBLB L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 30 0 1 {name=l5 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} 700 0 0 0 {name=l6 sig_type=std_logic lab=PREB}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {restores a written-low 35 fF bitline in 1.2 ns at ss} 780 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 0 0 0 {name=MEQ L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l9 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l10 sig_type=std_logic lab=PREB}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l11 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {minimum width, it only balances the two lines} 1300 40 0 0 0.2 0.2 {}
