v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 0 0 0 {name=M1 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=vstore}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=vstore}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=sense}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=vss}
T {level shift of one thick Vt at a few nA; long so the sense current stays small} 140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 200 0 0 {name=M2 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l5 lab=sense}
C {lab_pin.sym} 80 200 0 0 {name=l6 lab=vstore}
C {lab_pin.sym} 120 230 0 1 {name=l7 lab=pull1}
C {lab_pin.sym} 120 200 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 200 0 0 {name=M3 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l9 lab=pull1}
C {lab_pin.sym} 280 200 0 0 {name=l10 lab=vstore}
C {lab_pin.sym} 320 230 0 1 {name=l11 lab=pull2}
C {lab_pin.sym} 320 200 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 200 0 0 {name=M4 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l13 lab=pull2}
C {lab_pin.sym} 480 200 0 0 {name=l14 lab=vstore}
C {lab_pin.sym} 520 230 0 1 {name=l15 lab=pull3}
C {lab_pin.sym} 520 200 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 200 0 0 {name=M5 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l17 lab=pull3}
C {lab_pin.sym} 680 200 0 0 {name=l18 lab=vstore}
C {lab_pin.sym} 720 230 0 1 {name=l19 lab=pull4}
C {lab_pin.sym} 720 200 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 200 0 0 {name=M6 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l21 lab=pull4}
C {lab_pin.sym} 880 200 0 0 {name=l22 lab=vstore}
C {lab_pin.sym} 920 230 0 1 {name=l23 lab=pull5}
C {lab_pin.sym} 920 200 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 200 0 0 {name=M7 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 170 0 1 {name=l25 lab=pull5}
C {lab_pin.sym} 1080 200 0 0 {name=l26 lab=vstore}
C {lab_pin.sym} 1120 230 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1120 200 0 1 {name=l28 lab=vss}
T {six 20 um triode devices in series act as a pull-down of about 10 Mohm, the shortest MOS chain that keeps the sense current near 10 nA} 100 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 450 0 0 {name=M8 L=1 W=600 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 420 0 1 {name=l29 lab=vstore}
C {lab_pin.sym} 80 450 0 0 {name=l30 lab=sense}
C {lab_pin.sym} 120 480 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 120 450 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 450 0 0 {name=M9 L=1 W=600 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 420 0 1 {name=l35 lab=vstore}
C {lab_pin.sym} 280 450 0 0 {name=l36 lab=sense}
C {lab_pin.sym} 320 480 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 320 450 0 1 {name=l38 lab=vss}
T {shunt, two 600 um halves: wide so that 140 uA stays near subthreshold at ss_cold,
1 um long to cut leakage at ff_hot. The kit finds no model above 1000 um in one instance.} 100 510 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 0 0 0 {name=Cw1 m=1 value=2f}
C {lab_pin.sym} 400 -30 0 1 {name=l33 lab=sense}
C {lab_pin.sym} 400 30 0 1 {name=l34 lab=vss}
T {wire estimate} 420 -10 0 0 0.2 0.2 {}
C {iopin.sym} -100 -100 0 0 {name=p1 lab=vstore}
C {iopin.sym} -100 -80 0 0 {name=p2 lab=vss}
