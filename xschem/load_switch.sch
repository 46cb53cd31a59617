v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=M1 L=0.18 W=120 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=vstore}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=gate}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=vload}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=vstore}
T {pass device: 0.18 um cuts the ff_hot off current about 200 times against 0.15 um} 140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=vstore}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=pg}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=gate}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vstore}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l9 lab=vstore}
C {lab_pin.sym} 480 0 0 0 {name=l10 lab=en}
C {lab_pin.sym} 520 30 0 1 {name=l11 lab=gate}
C {lab_pin.sym} 520 0 0 1 {name=l12 lab=vstore}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l13 lab=gate}
C {lab_pin.sym} 280 200 0 0 {name=l14 lab=pg}
C {lab_pin.sym} 320 230 0 1 {name=l15 lab=stack}
C {lab_pin.sym} 320 200 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l17 lab=stack}
C {lab_pin.sym} 480 200 0 0 {name=l18 lab=en}
C {lab_pin.sym} 520 230 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 520 200 0 1 {name=l20 lab=vss}
T {NAND: 1 um devices, leakage only in either state} 300 260 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 0 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 700 -30 0 1 {name=l21 lab=gate}
C {lab_pin.sym} 700 30 0 1 {name=l22 lab=vss}
T {wire estimate, NAND to pass gate} 720 -10 0 0 0.2 0.2 {}
C {iopin.sym} -100 -100 0 0 {name=p1 lab=vstore}
C {iopin.sym} -100 -80 0 0 {name=p2 lab=pg}
C {iopin.sym} -100 -60 0 0 {name=p3 lab=en}
C {iopin.sym} -100 -40 0 0 {name=p4 lab=vload}
C {iopin.sym} -100 -20 0 0 {name=p5 lab=vss}
