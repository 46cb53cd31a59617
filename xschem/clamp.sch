v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 0 0 0 {name=M1 L=4 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=vstore}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=vstore}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=sense}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=vss}
T {level shift of one thick Vt; 3.36 um wide so that it charges the shunt gates (about 10 pF) fast enough that a store rising at 1 V/us overshoots the knee by under 0.2 V (ss_cold, 135 uA step)} 140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 200 0 0 {name=R1 L=125 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 170 0 1 {name=l5 lab=sense}
C {lab_pin.sym} 100 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 80 200 0 0 {name=l8 lab=vss}
T {pull-down of the sense node, 714 kohm (357 squares of 2 kohm): sets the diode current at the knee, so with M1 it puts 140 uA near 1.63 V at tt; a resistor leaves no floating node between series devices} 140 260 0 0 0.2 0.2 {}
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
