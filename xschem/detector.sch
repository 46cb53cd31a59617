v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {power-good detector} -300 -380 0 0 0.6 0.6 {}
T {xschem netlists instances in the order they were placed, and the fixed-seed
mismatch samples are drawn in netlist order, so re-placing a device moves
every sample figure.} -300 -320 0 0 0.2 0.2 {}
C {iopin.sym} -300 -240 0 0 {name=p1 lab=vstore}
C {iopin.sym} -300 -210 0 0 {name=p2 lab=pg}
C {iopin.sym} -300 -180 0 0 {name=p3 lab=vss}
T {reference and bias} -60 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MB1 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 100 0 0 {name=MB2 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MB3 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MB4 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vstore}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vstore}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=vstore}
C {lab_pin.sym} 20 200 0 1 {name=l5 lab=vstore}
C {lab_pin.sym} 20 300 0 1 {name=l6 lab=vstore}
N -20 0 -20 100 {lab=vss}
N -20 100 -20 200 {lab=vss}
N -20 200 -20 300 {lab=vss}
N 20 30 20 50 {lab=bias1}
N 20 50 20 70 {lab=bias1}
N 20 50 120 50 {lab=bias1}
N 20 130 20 150 {lab=bias2}
N 20 150 20 170 {lab=bias2}
N 20 150 120 150 {lab=bias2}
N 20 230 20 250 {lab=bias3}
N 20 250 20 270 {lab=bias3}
N 20 250 120 250 {lab=bias3}
C {lab_pin.sym} 120 -10 0 1 {name=l7 lab=vstore}
C {lab_pin.sym} 120 50 0 1 {name=l8 lab=bias1}
C {lab_pin.sym} 120 90 0 1 {name=l9 lab=vstore}
C {lab_pin.sym} 120 150 0 1 {name=l10 lab=bias2}
C {lab_pin.sym} 120 190 0 1 {name=l11 lab=vstore}
C {lab_pin.sym} 120 250 0 1 {name=l12 lab=bias3}
T {Four 0.42/20 lvt PMOS with their gates on
vss bias the reference. A fixed bias needs no
start-up loop, but it runs in triode, and the
reference still rises with the store.} -340 60 0 0 0.2 0.2 {}
T {64 um2 MIMs hold the stack's inner nodes on a fast
store rise. With only junction capacitance there, the
channel charge of the long devices pulls them below
vss (bias2 at -0.64 V on a 1 V/us rise at tt).} 200 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 420 0 0 {name=MR1 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 520 0 0 {name=MR2 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 20 330 20 360 {lab=vref}
N 20 360 20 390 {lab=vref}
N -20 420 -20 360 {lab=vref}
N -20 360 20 360 {lab=vref}
N 20 360 320 360 {lab=vref}
N 20 450 20 470 {lab=vmid}
N 20 470 20 490 {lab=vmid}
N -20 520 -20 470 {lab=vmid}
N -20 470 20 470 {lab=vmid}
N 20 470 120 470 {lab=vmid}
C {lab_pin.sym} 20 420 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 20 520 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 20 550 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 120 470 0 1 {name=l16 lab=vmid}
T {Two 8/1 lvt NMOS diodes set the reference. MT (8/1) and MS
(4/1) mirror vmid at 1:1 and 1:2, so their L stays at 1 um too.} 160 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 330 0 0 {name=MK L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 280 330 280 300 {lab=kick}
N 280 300 320 300 {lab=kick}
N 320 270 320 300 {lab=kick}
C {lab_pin.sym} 280 300 0 0 {name=l17 lab=kick}
C {lab_pin.sym} 320 210 0 1 {name=l18 lab=vstore}
C {lab_pin.sym} 320 330 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 320 360 0 1 {name=l20 lab=vref}
T {CK (288 fF) kicks vref up through MK on store
rises only. Without it the tap leads vref by up to
0.36 V on a 1 V/us rise at tt, against 0.19 V with it.} 200 400 0 0 0.2 0.2 {}
T {store divider and hysteresis} 740 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 700 0 0 {name=MD1 L=1 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 600 0 0 {name=MD2 L=1 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 500 0 0 {name=MD3 L=1 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 400 0 0 {name=MD4 L=1 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 300 0 0 {name=MD5 L=1 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 200 0 0 {name=MD6 L=1 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 100 0 0 {name=MD7 L=1 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MD8 L=1 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l21 lab=vstore}
C {lab_pin.sym} 820 0 0 1 {name=l22 lab=vstore}
N 780 0 780 50 {lab=div7}
N 780 50 820 50 {lab=div7}
N 820 30 820 50 {lab=div7}
N 820 50 820 70 {lab=div7}
N 820 50 880 50 {lab=div7}
C {lab_pin.sym} 880 50 0 1 {name=l110 lab=div7}
C {lab_pin.sym} 820 100 0 1 {name=l23 lab=div7}
N 780 100 780 150 {lab=div6}
N 780 150 820 150 {lab=div6}
N 820 130 820 150 {lab=div6}
N 820 150 820 170 {lab=div6}
N 820 150 880 150 {lab=div6}
C {lab_pin.sym} 880 150 0 1 {name=l24 lab=div6}
C {lab_pin.sym} 820 200 0 1 {name=l25 lab=div6}
N 780 200 780 250 {lab=vtap}
N 780 250 820 250 {lab=vtap}
N 820 230 820 250 {lab=vtap}
N 820 250 820 270 {lab=vtap}
N 820 250 880 250 {lab=vtap}
C {lab_pin.sym} 880 250 0 1 {name=l26 lab=vtap}
C {lab_pin.sym} 820 300 0 1 {name=l27 lab=vtap}
N 780 300 780 350 {lab=vqual}
N 780 350 820 350 {lab=vqual}
N 820 330 820 350 {lab=vqual}
N 820 350 820 370 {lab=vqual}
N 820 350 880 350 {lab=vqual}
C {lab_pin.sym} 880 350 0 1 {name=l28 lab=vqual}
C {lab_pin.sym} 820 400 0 1 {name=l29 lab=vqual}
N 780 400 780 450 {lab=div3}
N 780 450 820 450 {lab=div3}
N 820 430 820 450 {lab=div3}
N 820 450 820 470 {lab=div3}
N 820 450 880 450 {lab=div3}
C {lab_pin.sym} 880 450 0 1 {name=l30 lab=div3}
C {lab_pin.sym} 820 500 0 1 {name=l31 lab=div3}
N 780 500 780 550 {lab=div2}
N 780 550 820 550 {lab=div2}
N 820 530 820 550 {lab=div2}
N 820 550 820 570 {lab=div2}
N 820 550 880 550 {lab=div2}
C {lab_pin.sym} 880 550 0 1 {name=l32 lab=div2}
C {lab_pin.sym} 820 600 0 1 {name=l33 lab=div2}
N 780 600 780 650 {lab=div1}
N 780 650 820 650 {lab=div1}
N 820 630 820 650 {lab=div1}
N 820 650 820 670 {lab=div1}
N 820 650 880 650 {lab=div1}
C {lab_pin.sym} 880 650 0 1 {name=l34 lab=div1}
C {lab_pin.sym} 820 700 0 1 {name=l35 lab=div1}
N 780 700 780 750 {lab=vss}
N 780 750 820 750 {lab=vss}
N 820 730 820 750 {lab=vss}
C {lab_pin.sym} 820 750 0 1 {name=l36 lab=vss}
T {eight 40/1 lvt PMOS diodes, each body on its own source.
vtap is 5/8 of the store and vqual 4/8. Narrow elements carry
picoamperes and lag a store ramp. On the 10 mV/us ramp at
ss, 0 C the tap reads 0.55 of the store at 1 V with these,
and 0.30 with 1 um elements.} 740 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 0 0 0 {name=MH L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1040 30 0 1 {name=l37 lab=div7}
C {lab_pin.sym} 1040 -30 0 1 {name=l38 lab=vstore}
C {lab_pin.sym} 1040 0 0 1 {name=l39 lab=vstore}
C {lab_pin.sym} 1000 0 0 0 {name=l40 lab=pgb}
T {MH shorts the top element of eight while pg
is high, so the tap moves to 5/7 of the store
and pg falls at a lower store level. A small
switch is enough, since the tap reads 5/7 with it on.} 940 120 0 0 0.2 0.2 {}
T {comparator} 1260 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 200 0 0 {name=MT L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=MP1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1540 100 0 1 {name=MP2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 0 0 1 {name=ML1 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=ML2 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l41 lab=vstore}
C {lab_pin.sym} 1320 0 0 0 {name=l42 lab=vstore}
C {lab_pin.sym} 1520 -30 0 1 {name=l43 lab=vstore}
C {lab_pin.sym} 1520 0 0 1 {name=l44 lab=vstore}
N 1320 30 1320 50 {lab=mirror}
N 1320 50 1320 70 {lab=mirror}
N 1360 0 1480 0 {lab=mirror}
N 1360 0 1360 50 {lab=mirror}
N 1360 50 1320 50 {lab=mirror}
C {lab_pin.sym} 1360 50 0 1 {name=l45 lab=mirror}
N 1520 30 1520 50 {lab=comp}
N 1520 50 1520 70 {lab=comp}
N 1520 50 1580 50 {lab=comp}
N 1580 50 1640 50 {lab=comp}
C {lab_wire.sym} 1580 50 0 0 {name=l46 lab=comp}
C {lab_pin.sym} 1280 100 0 0 {name=l47 lab=vref}
C {lab_pin.sym} 1560 100 0 1 {name=l48 lab=vtap}
C {lab_pin.sym} 1320 100 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1520 100 0 0 {name=l50 lab=vss}
N 1320 130 1320 150 {lab=tail}
N 1320 150 1420 150 {lab=tail}
N 1520 130 1520 150 {lab=tail}
N 1520 150 1420 150 {lab=tail}
N 1420 150 1420 170 {lab=tail}
C {lab_wire.sym} 1420 150 0 0 {name=l51 lab=tail}
C {lab_pin.sym} 1380 200 0 0 {name=l52 lab=vmid}
C {lab_pin.sym} 1420 200 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1420 230 0 1 {name=l54 lab=vss}
T {The input pair is 2/2 nfet_01v8, sized for
offset. The load mirror is 1/8, long for offset
and narrow because an 8/8 mirror took several
microseconds to settle after the tail turned on.} 1260 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 50 0 0 {name=MG L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1660 160 0 0 {name=MS L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1680 20 0 1 {name=l55 lab=vstore}
C {lab_pin.sym} 1680 50 0 1 {name=l56 lab=vstore}
N 1680 80 1680 100 {lab=gain}
N 1680 100 1680 130 {lab=gain}
N 1680 100 1840 100 {lab=gain}
N 1840 100 1840 130 {lab=gain}
N 1840 100 1960 100 {lab=gain}
N 1960 100 2080 100 {lab=gain}
C {lab_wire.sym} 1960 100 0 0 {name=l57 lab=gain}
C {lab_pin.sym} 1640 160 0 0 {name=l58 lab=vmid}
C {lab_pin.sym} 1680 160 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1680 190 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 1800 160 0 0 {name=l61 lab=qb}
C {lab_pin.sym} 1840 160 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 1840 190 0 1 {name=l63 lab=vss}
T {MG works against the starved sink MS. The
tail and sink currents are small, and pg
releases about 2.5 us after the store falls
through the falling threshold at tt.} 1640 -330 0 0 0.2 0.2 {}
T {MQR holds the second stage low while qb is
high, so the comparator starts from "not good"
when the qualifier lets go.} 1640 240 0 0 0.2 0.2 {}
T {Schmitt trigger} 2040 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 0 0 0 {name=MSP1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 100 0 0 {name=MSP2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 220 0 0 {name=MSN2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 320 0 0 {name=MSN1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2320 80 0 1 {name=MSPF L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2320 240 0 1 {name=MSNF L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l81 lab=vstore}
C {lab_pin.sym} 2120 0 0 1 {name=l82 lab=vstore}
C {lab_pin.sym} 2120 100 0 1 {name=l83 lab=vstore}
C {lab_pin.sym} 2120 220 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 2120 320 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 2120 350 0 1 {name=l86 lab=vss}
N 2080 0 2080 100 {lab=gain}
N 2080 100 2080 220 {lab=gain}
N 2080 220 2080 320 {lab=gain}
N 2120 30 2120 50 {lab=schp}
N 2120 50 2120 70 {lab=schp}
N 2120 50 2220 50 {lab=schp}
N 2220 50 2300 50 {lab=schp}
C {lab_wire.sym} 2220 50 0 0 {name=l87 lab=schp}
N 2120 130 2120 160 {lab=sch}
N 2120 160 2120 190 {lab=sch}
N 2120 160 2340 160 {lab=sch}
N 2340 80 2340 160 {lab=sch}
N 2340 160 2340 240 {lab=sch}
N 2340 160 2420 160 {lab=sch}
N 2420 160 2480 160 {lab=sch}
C {lab_wire.sym} 2420 160 0 0 {name=l88 lab=sch}
N 2120 250 2120 270 {lab=schn}
N 2120 270 2120 290 {lab=schn}
N 2120 270 2220 270 {lab=schn}
N 2220 270 2300 270 {lab=schn}
C {lab_wire.sym} 2220 270 0 0 {name=l89 lab=schn}
C {lab_pin.sym} 2300 80 0 0 {name=l90 lab=vstore}
C {lab_pin.sym} 2300 110 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 2300 210 0 0 {name=l92 lab=vstore}
C {lab_pin.sym} 2300 240 0 0 {name=l93 lab=vss}
T {Minimum devices, since it only cleans the
edge of the slow comparator. MSPF and MSNF
are the feedback pair.} 2040 400 0 0 0.2 0.2 {}
T {start-up qualifier} 1260 340 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 420 0 0 {name=MQP1 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 520 0 0 {name=MQP2 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 620 0 0 {name=MQP3 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 720 0 0 {name=MQP4 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 390 0 1 {name=l64 lab=vstore}
C {lab_pin.sym} 1280 420 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 1320 420 0 1 {name=l66 lab=vstore}
C {lab_pin.sym} 1320 520 0 1 {name=l67 lab=vstore}
C {lab_pin.sym} 1320 620 0 1 {name=l68 lab=vstore}
C {lab_pin.sym} 1320 720 0 1 {name=l69 lab=vstore}
N 1280 420 1280 520 {lab=vss}
N 1280 520 1280 620 {lab=vss}
N 1280 620 1280 720 {lab=vss}
N 1320 450 1320 470 {lab=qual1}
N 1320 470 1320 490 {lab=qual1}
N 1320 470 1420 470 {lab=qual1}
N 1320 550 1320 570 {lab=qual2}
N 1320 570 1320 590 {lab=qual2}
N 1320 570 1420 570 {lab=qual2}
N 1320 650 1320 670 {lab=qual3}
N 1320 670 1320 690 {lab=qual3}
N 1320 670 1420 670 {lab=qual3}
N 1320 750 1320 770 {lab=qb}
N 1320 770 1320 790 {lab=qb}
N 1320 770 1420 770 {lab=qb}
C {lab_pin.sym} 1420 410 0 1 {name=l70 lab=vstore}
C {lab_pin.sym} 1420 470 0 1 {name=l71 lab=qual1}
C {lab_pin.sym} 1420 510 0 1 {name=l72 lab=vstore}
C {lab_pin.sym} 1420 570 0 1 {name=l73 lab=qual2}
C {lab_pin.sym} 1420 610 0 1 {name=l74 lab=vstore}
C {lab_pin.sym} 1420 670 0 1 {name=l75 lab=qual3}
C {lab_pin.sym} 1420 710 0 1 {name=l76 lab=vstore}
C {lab_pin.sym} 1420 770 0 1 {name=l77 lab=qb}
C {sky130_fd_pr/nfet_01v8.sym} 1300 820 0 0 {name=MQN L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 160 0 0 {name=MQR L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 820 0 0 {name=l78 lab=vqual}
C {lab_pin.sym} 1320 820 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1320 850 0 1 {name=l80 lab=vss}
T {qb holds pg low until MQN, on divider node 4, pulls it
down, with the store at about 0.98 V at tt and 0.82 V at
ff, 70 C. Without it pg follows a slow store ramp from
0.42 V at ff, 70 C.
The pull-up is four 0.42/20 lvt PMOS with MIMs as in the bias.
CQ (50 fF) holds qb high on a fast store rise.} 1520 420 0 0 0.2 0.2 {}
T {output NOR and switch drive} 2500 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2560 0 0 0 {name=MO1P L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2560 100 0 0 {name=MO2P L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2560 220 0 0 {name=MO1N L=1 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 220 0 0 {name=MO2N L=1 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2580 -30 0 1 {name=l94 lab=vstore}
C {lab_pin.sym} 2580 0 0 1 {name=l95 lab=vstore}
C {lab_pin.sym} 2580 100 0 1 {name=l96 lab=vstore}
C {lab_pin.sym} 2540 100 0 0 {name=l97 lab=qb}
C {lab_pin.sym} 2580 220 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 2580 250 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 2680 220 0 0 {name=l100 lab=qb}
C {lab_pin.sym} 2720 220 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 2720 250 0 1 {name=l102 lab=vss}
N 2480 160 2480 0 {lab=sch}
N 2480 0 2540 0 {lab=sch}
N 2480 160 2480 220 {lab=sch}
N 2480 220 2540 220 {lab=sch}
N 2580 30 2580 50 {lab=nor}
N 2580 50 2580 70 {lab=nor}
C {lab_pin.sym} 2580 50 0 1 {name=l103 lab=nor}
N 2580 130 2580 160 {lab=pg}
N 2580 160 2580 190 {lab=pg}
N 2580 160 2660 160 {lab=pg}
N 2660 160 2720 160 {lab=pg}
N 2720 160 2720 190 {lab=pg}
N 2720 160 2840 160 {lab=pg}
C {lab_wire.sym} 2660 160 0 0 {name=l104 lab=pg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2860 100 0 0 {name=MI1P L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2860 220 0 0 {name=MI1N L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 2840 100 2840 160 {lab=pg}
N 2840 160 2840 220 {lab=pg}
N 2880 130 2880 160 {lab=pgb}
N 2880 160 2880 190 {lab=pgb}
N 2880 160 2960 160 {lab=pgb}
C {lab_pin.sym} 2960 160 0 1 {name=l105 lab=pgb}
C {lab_pin.sym} 2880 70 0 1 {name=l106 lab=vstore}
C {lab_pin.sym} 2880 100 0 1 {name=l107 lab=vstore}
C {lab_pin.sym} 2880 220 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 2880 250 0 1 {name=l109 lab=vss}
T {NOR of sch and qb. The pull-downs are 1.5 um
wide to hold pg low at power-up. MI1P and
MI1N drive pgb for the hysteresis switch MH.} 2500 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 20 0 0 {name=CB1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 120 0 0 {name=CB2 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 220 0 0 {name=CB3 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 240 0 0 {name=CK model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 740 0 0 {name=CQ model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 440 0 0 {name=CQI1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 540 0 0 {name=CQI2 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 640 0 0 {name=CQI3 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 700 0 0 {name=CD1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 600 0 0 {name=CD2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 500 0 0 {name=CD3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 400 0 0 {name=CD4 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 300 0 0 {name=CD5 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 200 0 0 {name=CD6 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 100 0 0 {name=CD7 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 0 0 0 {name=CD8 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 670 0 1 {name=l111 lab=div1}
C {lab_pin.sym} 640 730 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 640 570 0 1 {name=l113 lab=div2}
C {lab_pin.sym} 640 630 0 1 {name=l114 lab=div1}
C {lab_pin.sym} 640 470 0 1 {name=l115 lab=div3}
C {lab_pin.sym} 640 530 0 1 {name=l116 lab=div2}
C {lab_pin.sym} 640 370 0 1 {name=l117 lab=vqual}
C {lab_pin.sym} 640 430 0 1 {name=l118 lab=div3}
C {lab_pin.sym} 640 270 0 1 {name=l119 lab=vtap}
C {lab_pin.sym} 640 330 0 1 {name=l120 lab=vqual}
C {lab_pin.sym} 640 170 0 1 {name=l121 lab=div6}
C {lab_pin.sym} 640 230 0 1 {name=l122 lab=vtap}
C {lab_pin.sym} 640 70 0 1 {name=l123 lab=div7}
C {lab_pin.sym} 640 130 0 1 {name=l124 lab=div6}
C {lab_pin.sym} 640 -30 0 1 {name=l125 lab=vstore}
C {lab_pin.sym} 640 30 0 1 {name=l126 lab=div7}
T {About 1 pF across each divider element, so a store edge divides in
the static ratio. Each element's own n-well puts about 11 fF on its
source, which at ss, 0 C (picoamperes in the divider) lifted the
extracted rising threshold from 1.48 to 1.62 V. Top plate on the upper
node, so the bottom plate's load falls on the lower one.} 440 800 0 0 0.2 0.2 {}
