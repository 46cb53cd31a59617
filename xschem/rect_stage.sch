v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=rfp}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=rfn}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=vlo}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=vhi}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=vss}
T {RF coupling} -400 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -60 0 0 {name=C1 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} -300 -90 0 0 {name=l1 lab=a}
C {lab_pin.sym} -300 -30 0 0 {name=l2 lab=rfp}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -60 0 0 {name=C2 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} -200 -90 0 0 {name=l3 lab=b}
C {lab_pin.sym} -200 -30 0 0 {name=l4 lab=rfn}
T {1 pF, as in the reference cell} -360 0 0 0 0.2 0.2 {}
T {Gate coupling} -400 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 200 0 0 {name=C3 model=cap_mim_m3_1 W=5.7 L=5.7 MF=1 spiceprefix=X}
C {lab_pin.sym} -300 170 0 0 {name=l5 lab=gna}
C {lab_pin.sym} -300 230 0 0 {name=l6 lab=rfn}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 200 0 0 {name=C4 model=cap_mim_m3_1 W=5.7 L=5.7 MF=1 spiceprefix=X}
C {lab_pin.sym} -200 170 0 0 {name=l7 lab=gnb}
C {lab_pin.sym} -200 230 0 0 {name=l8 lab=rfp}
T {70 fF: about 0.7 of the swing reaches the NMOS gates} -400 260 0 0 0.2 0.2 {}
T {Main devices} 0 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 0 0 0 {name=M1 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l9 lab=a}
C {lab_pin.sym} 80 0 0 0 {name=l10 lab=gna}
C {lab_pin.sym} 120 30 0 1 {name=l11 lab=vlo}
C {lab_pin.sym} 120 0 0 1 {name=l12 lab=vlo}
T {20 um: 30 um gave no more PCE at -5 dBm} 140 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M2 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l13 lab=b}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=gnb}
C {lab_pin.sym} 420 30 0 1 {name=l15 lab=vlo}
C {lab_pin.sym} 420 0 0 1 {name=l16 lab=vlo}
T {mirror of M1} 440 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=M3 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -230 0 1 {name=l17 lab=vhi}
C {lab_pin.sym} 80 -200 0 0 {name=l18 lab=b}
C {lab_pin.sym} 120 -170 0 1 {name=l19 lab=a}
C {lab_pin.sym} 120 -200 0 1 {name=l20 lab=vhi}
T {40 um: twice the NMOS, higher threshold} 140 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=M4 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l21 lab=vhi}
C {lab_pin.sym} 380 -200 0 0 {name=l22 lab=a}
C {lab_pin.sym} 420 -170 0 1 {name=l23 lab=b}
C {lab_pin.sym} 420 -200 0 1 {name=l24 lab=vhi}
T {mirror of M3} 440 -180 0 0 0.2 0.2 {}
T {Gate refresh} 0 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 250 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 220 0 1 {name=l25 lab=gna}
C {lab_pin.sym} 80 250 0 0 {name=l26 lab=a}
C {lab_pin.sym} 120 280 0 1 {name=l27 lab=vlo}
C {lab_pin.sym} 120 250 0 1 {name=l28 lab=vlo}
T {smallest lvt: pins the gna minimum to vlo at the rfp peak} 140 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 250 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l29 lab=vhi}
C {lab_pin.sym} 380 250 0 0 {name=l30 lab=b}
C {lab_pin.sym} 420 280 0 1 {name=l31 lab=gnb}
C {lab_pin.sym} 420 250 0 1 {name=l32 lab=vhi}
T {refreshes gnb toward vhi at the rfp peak} 440 270 0 0 0.2 0.2 {}
