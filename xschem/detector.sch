v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MB1 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vstore}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=bias1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vstore}
T {long gate-grounded bias string, not self-biased} 30 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MB2 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=bias1}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=bias2}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vstore}
T {long gate-grounded bias string, not self-biased} 230 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MB3 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=bias2}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=bias3}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vstore}
T {long gate-grounded bias string, not self-biased} 430 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MB4 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=bias3}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=vref}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=vstore}
T {long gate-grounded bias string, not self-biased} 630 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MR1 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=vref}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=vref}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=vmid}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=vss}
T {reference diode, W/L sets the threshold} 830 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=MR2 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l21 lab=vmid}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=vmid}
C {lab_pin.sym} 1020 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l24 lab=vss}
T {reference diode, W/L sets the threshold} 1030 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MD1 L=1 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l25 lab=div1}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 1220 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l28 lab=div1}
T {divider element, area for matching} 1230 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=MD2 L=1 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l29 lab=div2}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=div1}
C {lab_pin.sym} 1420 30 0 1 {name=l31 lab=div1}
C {lab_pin.sym} 1420 0 0 1 {name=l32 lab=div2}
T {divider element, area for matching} 1430 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MD3 L=1 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l33 lab=div3}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=div2}
C {lab_pin.sym} 20 230 0 1 {name=l35 lab=div2}
C {lab_pin.sym} 20 200 0 1 {name=l36 lab=div3}
T {divider element, area for matching} 30 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 200 0 0 {name=MD4 L=1 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l37 lab=div4}
C {lab_pin.sym} 180 200 0 0 {name=l38 lab=div3}
C {lab_pin.sym} 220 230 0 1 {name=l39 lab=div3}
C {lab_pin.sym} 220 200 0 1 {name=l40 lab=div4}
T {divider element, area for matching} 230 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 200 0 0 {name=MD5 L=1 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l41 lab=vtap}
C {lab_pin.sym} 380 200 0 0 {name=l42 lab=div4}
C {lab_pin.sym} 420 230 0 1 {name=l43 lab=div4}
C {lab_pin.sym} 420 200 0 1 {name=l44 lab=vtap}
T {divider element, area for matching} 430 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 200 0 0 {name=MD6 L=1 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l45 lab=div6}
C {lab_pin.sym} 580 200 0 0 {name=l46 lab=vtap}
C {lab_pin.sym} 620 230 0 1 {name=l47 lab=vtap}
C {lab_pin.sym} 620 200 0 1 {name=l48 lab=div6}
T {divider element, area for matching} 630 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 200 0 0 {name=MD7 L=1 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l49 lab=div7}
C {lab_pin.sym} 780 200 0 0 {name=l50 lab=div6}
C {lab_pin.sym} 820 230 0 1 {name=l51 lab=div6}
C {lab_pin.sym} 820 200 0 1 {name=l52 lab=div7}
T {divider element, area for matching} 830 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 200 0 0 {name=MD8 L=1 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l53 lab=vstore}
C {lab_pin.sym} 980 200 0 0 {name=l54 lab=div7}
C {lab_pin.sym} 1020 230 0 1 {name=l55 lab=div7}
C {lab_pin.sym} 1020 200 0 1 {name=l56 lab=vstore}
T {divider element, area for matching} 1030 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 200 0 0 {name=MH L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l57 lab=vstore}
C {lab_pin.sym} 1180 200 0 0 {name=l58 lab=pgb}
C {lab_pin.sym} 1220 230 0 1 {name=l59 lab=div7}
C {lab_pin.sym} 1220 200 0 1 {name=l60 lab=vstore}
T {hysteresis switch across the top element} 1230 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 200 0 0 {name=MT L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l61 lab=tail}
C {lab_pin.sym} 1380 200 0 0 {name=l62 lab=vmid}
C {lab_pin.sym} 1420 230 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1420 200 0 1 {name=l64 lab=vss}
T {tail, mirrors the reference} 1430 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MP1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l65 lab=mirror}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=vref}
C {lab_pin.sym} 20 430 0 1 {name=l67 lab=tail}
C {lab_pin.sym} 20 400 0 1 {name=l68 lab=vss}
T {input pair, area for offset} 30 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MP2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l69 lab=comp}
C {lab_pin.sym} 180 400 0 0 {name=l70 lab=vtap}
C {lab_pin.sym} 220 430 0 1 {name=l71 lab=tail}
C {lab_pin.sym} 220 400 0 1 {name=l72 lab=vss}
T {input pair, area for offset} 230 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 400 0 0 {name=ML1 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l73 lab=vstore}
C {lab_pin.sym} 380 400 0 0 {name=l74 lab=mirror}
C {lab_pin.sym} 420 430 0 1 {name=l75 lab=mirror}
C {lab_pin.sym} 420 400 0 1 {name=l76 lab=vstore}
T {load mirror, long and narrow for offset and speed} 430 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 400 0 0 {name=ML2 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l77 lab=vstore}
C {lab_pin.sym} 580 400 0 0 {name=l78 lab=mirror}
C {lab_pin.sym} 620 430 0 1 {name=l79 lab=comp}
C {lab_pin.sym} 620 400 0 1 {name=l80 lab=vstore}
T {load mirror, long and narrow for offset and speed} 630 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 400 0 0 {name=MG L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l81 lab=vstore}
C {lab_pin.sym} 780 400 0 0 {name=l82 lab=comp}
C {lab_pin.sym} 820 430 0 1 {name=l83 lab=gain}
C {lab_pin.sym} 820 400 0 1 {name=l84 lab=vstore}
T {second stage, long to limit current} 830 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 400 0 0 {name=MS L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l85 lab=gain}
C {lab_pin.sym} 980 400 0 0 {name=l86 lab=vmid}
C {lab_pin.sym} 1020 430 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1020 400 0 1 {name=l88 lab=vss}
T {starved second-stage sink} 1030 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 400 0 0 {name=MSP1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l89 lab=vstore}
C {lab_pin.sym} 1180 400 0 0 {name=l90 lab=gain}
C {lab_pin.sym} 1220 430 0 1 {name=l91 lab=schp}
C {lab_pin.sym} 1220 400 0 1 {name=l92 lab=vstore}
T {schmitt trigger} 1230 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 400 0 0 {name=MSP2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l93 lab=schp}
C {lab_pin.sym} 1380 400 0 0 {name=l94 lab=gain}
C {lab_pin.sym} 1420 430 0 1 {name=l95 lab=sch}
C {lab_pin.sym} 1420 400 0 1 {name=l96 lab=vstore}
T {schmitt trigger} 1430 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MSN2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l97 lab=sch}
C {lab_pin.sym} -20 600 0 0 {name=l98 lab=gain}
C {lab_pin.sym} 20 630 0 1 {name=l99 lab=schn}
C {lab_pin.sym} 20 600 0 1 {name=l100 lab=vss}
T {schmitt trigger} 30 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 600 0 0 {name=MSN1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l101 lab=schn}
C {lab_pin.sym} 180 600 0 0 {name=l102 lab=gain}
C {lab_pin.sym} 220 630 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 220 600 0 1 {name=l104 lab=vss}
T {schmitt trigger} 230 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 600 0 0 {name=MSPF L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l105 lab=schp}
C {lab_pin.sym} 380 600 0 0 {name=l106 lab=sch}
C {lab_pin.sym} 420 630 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=l108 lab=vstore}
T {weak feedback} 430 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 600 0 0 {name=MSNF L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l109 lab=vstore}
C {lab_pin.sym} 580 600 0 0 {name=l110 lab=sch}
C {lab_pin.sym} 620 630 0 1 {name=l111 lab=schn}
C {lab_pin.sym} 620 600 0 1 {name=l112 lab=vss}
T {weak feedback} 630 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 600 0 0 {name=MO1P L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l113 lab=vstore}
C {lab_pin.sym} 780 600 0 0 {name=l114 lab=sch}
C {lab_pin.sym} 820 630 0 1 {name=l115 lab=pg}
C {lab_pin.sym} 820 600 0 1 {name=l116 lab=vstore}
T {output} 830 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 600 0 0 {name=MO1N L=1 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l117 lab=pg}
C {lab_pin.sym} 980 600 0 0 {name=l118 lab=sch}
C {lab_pin.sym} 1020 630 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1020 600 0 1 {name=l120 lab=vss}
T {wide, holds pg low at power-up} 1030 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 600 0 0 {name=MO2P L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l121 lab=vstore}
C {lab_pin.sym} 1180 600 0 0 {name=l122 lab=pg}
C {lab_pin.sym} 1220 630 0 1 {name=l123 lab=pgb}
C {lab_pin.sym} 1220 600 0 1 {name=l124 lab=vstore}
T {switch drive} 1230 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 600 0 0 {name=MO2N L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l125 lab=pgb}
C {lab_pin.sym} 1380 600 0 0 {name=l126 lab=pg}
C {lab_pin.sym} 1420 630 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1420 600 0 1 {name=l128 lab=vss}
T {switch drive} 1430 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=MK L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l129 lab=kick}
C {lab_pin.sym} -20 800 0 0 {name=l130 lab=kick}
C {lab_pin.sym} 20 830 0 1 {name=l131 lab=vref}
C {lab_pin.sym} 20 800 0 1 {name=l132 lab=vss}
T {one-way kick, vref follows fast rises only} 30 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=CC model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 1 {name=l133 lab=vstore}
C {lab_pin.sym} 0 1030 0 1 {name=l134 lab=kick}
T {kick for vref on fast store rises} 30 940 0 0 0.15 0.15 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=vstore}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=pg}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=vss}
