v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -380 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} 40 -340 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} 40 -300 0 0 {name=p3 lab=SAE}
C {devices/ipin.sym} 40 -280 0 0 {name=p8 lab=SAET}
C {devices/iopin.sym} 40 -260 0 0 {name=p4 lab=SA}
C {devices/iopin.sym} 40 -220 0 0 {name=p5 lab=SAB}
C {devices/iopin.sym} 40 -180 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} 40 -140 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MIL L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 1 {name=l1 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=SAEI}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l3 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {isolation opens two stages after SAE, so the latch takes the differential seen at SAE} 260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MIR L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 30 0 1 {name=l5 sig_type=std_logic lab=SAB}
C {devices/lab_pin.sym} 700 0 0 0 {name=l6 sig_type=std_logic lab=SAEI}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l7 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} 740 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1240 0 0 0 {name=MNL L=0.3 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l9 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l10 sig_type=std_logic lab=SAB}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l11 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {area sets the offset sigma near 8 mV} 1300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 0 0 0 {name=MNR L=0.3 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -30 0 1 {name=l13 sig_type=std_logic lab=SAB}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l14 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 1780 30 0 1 {name=l15 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1780 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MPL L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 1 {name=l17 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 180 200 0 0 {name=l18 sig_type=std_logic lab=SAB}
C {devices/lab_pin.sym} 220 170 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 200 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 0 {name=MPR L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 230 0 1 {name=l21 sig_type=std_logic lab=SAB}
C {devices/lab_pin.sym} 700 200 0 0 {name=l22 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 740 170 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 200 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1240 200 0 0 {name=MTAIL L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 170 0 1 {name=l25 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l26 sig_type=std_logic lab=SAET}
C {devices/lab_pin.sym} 1260 230 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 200 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {tail on its own enable from the control, which rises after the isolation is off} 1300 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MPE1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 430 0 1 {name=l29 sig_type=std_logic lab=SAEN}
C {devices/lab_pin.sym} 180 400 0 0 {name=l30 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 220 370 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 400 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 400 0 0 {name=MNE1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 370 0 1 {name=l33 sig_type=std_logic lab=SAEN}
C {devices/lab_pin.sym} 700 400 0 0 {name=l34 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 740 430 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 400 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1240 400 0 0 {name=MPE2 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 430 0 1 {name=l37 sig_type=std_logic lab=SAEI}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l38 sig_type=std_logic lab=SAEN}
C {devices/lab_pin.sym} 1260 370 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 400 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1760 400 0 0 {name=MNE2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 370 0 1 {name=l41 sig_type=std_logic lab=SAEI}
C {devices/lab_pin.sym} 1740 400 0 0 {name=l42 sig_type=std_logic lab=SAEN}
C {devices/lab_pin.sym} 1780 430 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 400 0 1 {name=l44 sig_type=std_logic lab=VSS}
