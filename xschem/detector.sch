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
T {reference} -20 -160 0 0 0.4 0.4 {}
T {Two natives at Vgs = 0 over a thick-oxide diode. The two
thick-oxide types shift together over process, so vref
holds 0.55 to 0.61 V over the corners while the current
runs from 2.7 nA (fs, 0 C) to 0.5 uA (sf, 70 C).
W = 6 is three times the area of the 2/0.9 natives, for
about 5 mV of mismatch. L stops at the native's 0.9 um bin.} -20 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 0 0 0 {name=MN1 L=0.9 W=6 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vstore}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vref}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vnat}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 100 0 0 {name=MN2 L=0.9 W=6 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=vnat}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=vref}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=vref}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=MD L=0.5 W=6 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l9 lab=vref}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=vref}
C {lab_pin.sym} 20 230 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=vss}
T {kick} 360 -160 0 0 0.4 0.4 {}
T {On a fast store rise CK lifts vref through MK until the
reference's own diode takes the charge, so the let-go level
is the reference pair's. MK only conducts upwards, so a
falling store leaves vref alone and the release keeps its
speed. MKR catches the kick node when the store falls.
10 x 10 um leaves vref 21 mV under its static level when the
qualifier lets go on a 1 V/us ramp at fs, 0 C (10 mV target).} 360 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 0 0 0 {name=CK model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l13 lab=vstore}
C {lab_pin.sym} 380 30 0 1 {name=l14 lab=kick}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 100 0 0 {name=MK L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 400 70 0 1 {name=l15 lab=kick}
C {lab_pin.sym} 360 100 0 0 {name=l16 lab=kick}
C {lab_pin.sym} 400 130 0 1 {name=l17 lab=vref}
C {lab_pin.sym} 400 100 0 1 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 380 200 0 0 {name=MKR L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 170 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 360 200 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 400 230 0 1 {name=l21 lab=kick}
C {lab_pin.sym} 400 200 0 1 {name=l22 lab=vss}
T {store divider} 740 -160 0 0 0.4 0.4 {}
T {Seven 20/1 lvt PMOS diodes, each body on its own source.
vtap is 4/7 of the store, div5 5/7 and vqual 6/7. The divider
never switches: the tap select (right) only chooses which tap
the comparator sees. 20 um keeps the divider at 4.2 nA at tt
and 0.55 uA at fs, 70 C with a 1.2 V store. About 1 pF across
each element, so a store edge divides in the static ratio. Top
plate on the upper node.} 740 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 0 0 0 {name=MD7 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 -30 0 1 {name=l23 lab=vstore}
C {lab_pin.sym} 740 0 0 0 {name=l24 lab=vqual}
C {lab_pin.sym} 780 30 0 1 {name=l25 lab=vqual}
C {lab_pin.sym} 780 0 0 1 {name=l26 lab=vstore}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 100 0 0 {name=MD6 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 70 0 1 {name=l27 lab=vqual}
C {lab_pin.sym} 740 100 0 0 {name=l28 lab=div5}
C {lab_pin.sym} 780 130 0 1 {name=l29 lab=div5}
C {lab_pin.sym} 780 100 0 1 {name=l30 lab=vqual}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 200 0 0 {name=MD5 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 170 0 1 {name=l31 lab=div5}
C {lab_pin.sym} 740 200 0 0 {name=l32 lab=vtap}
C {lab_pin.sym} 780 230 0 1 {name=l33 lab=vtap}
C {lab_pin.sym} 780 200 0 1 {name=l34 lab=div5}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 300 0 0 {name=MD4 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 270 0 1 {name=l35 lab=vtap}
C {lab_pin.sym} 740 300 0 0 {name=l36 lab=div3}
C {lab_pin.sym} 780 330 0 1 {name=l37 lab=div3}
C {lab_pin.sym} 780 300 0 1 {name=l38 lab=vtap}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 400 0 0 {name=MD3 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 370 0 1 {name=l39 lab=div3}
C {lab_pin.sym} 740 400 0 0 {name=l40 lab=div2}
C {lab_pin.sym} 780 430 0 1 {name=l41 lab=div2}
C {lab_pin.sym} 780 400 0 1 {name=l42 lab=div3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 500 0 0 {name=MD2 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 470 0 1 {name=l43 lab=div2}
C {lab_pin.sym} 740 500 0 0 {name=l44 lab=div1}
C {lab_pin.sym} 780 530 0 1 {name=l45 lab=div1}
C {lab_pin.sym} 780 500 0 1 {name=l46 lab=div2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 600 0 0 {name=MD1 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 570 0 1 {name=l47 lab=div1}
C {lab_pin.sym} 740 600 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 780 630 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 780 600 0 1 {name=l50 lab=div1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=CD7 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l51 lab=vstore}
C {lab_pin.sym} 900 30 0 1 {name=l52 lab=vqual}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 100 0 0 {name=CD6 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 70 0 1 {name=l53 lab=vqual}
C {lab_pin.sym} 900 130 0 1 {name=l54 lab=div5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 200 0 0 {name=CD5 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 170 0 1 {name=l55 lab=div5}
C {lab_pin.sym} 900 230 0 1 {name=l56 lab=vtap}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 300 0 0 {name=CD4 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 270 0 1 {name=l57 lab=vtap}
C {lab_pin.sym} 900 330 0 1 {name=l58 lab=div3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 400 0 0 {name=CD3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 370 0 1 {name=l59 lab=div3}
C {lab_pin.sym} 900 430 0 1 {name=l60 lab=div2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 500 0 0 {name=CD2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 470 0 1 {name=l61 lab=div2}
C {lab_pin.sym} 900 530 0 1 {name=l62 lab=div1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 600 0 0 {name=CD1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 570 0 1 {name=l63 lab=div1}
C {lab_pin.sym} 900 630 0 1 {name=l64 lab=vss}
T {comparator} 1200 -160 0 0 0.4 0.4 {}
T {MT takes its gate from vref, so the tail does not fall with
the store: 0.42/6 gives 150 nA at tt. The pair is lvt so that
the tail keeps its headroom below a 0.6 V input at cold
corners, and 6 um2 keeps the sigma at the store near 12 mV.
A 2/2 pair released faster but, in a third of the samples at
sf, 0 C, not before the store was gone. The 4/2 mirror keeps
its headroom at the sf, 0 C falling threshold (0.79 V), where
a 4/4 one needed 0.65 V of gate drive and held comp low until
the store reached 0.63 V.
MQR holds comp high (not good) until the qualifier lets go.} 1200 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 300 0 0 {name=MT L=6 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 270 0 1 {name=l69 lab=tail}
C {lab_pin.sym} 1280 300 0 0 {name=l70 lab=vref}
C {lab_pin.sym} 1320 330 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1320 300 0 1 {name=l72 lab=vss}
T {Tail boost on falls: a falling store pulls sboost below vss
through CB (20 x 20 um, about 0.8 pF), so MT2 adds about
160 nA to the tail at 0.2 V/us and nothing on slow ramps.
MBD returns sboost on rises. It takes 0.1 to 0.15 us off the
release.} 1200 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 300 0 0 {name=MT2 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l179 lab=tail}
C {lab_pin.sym} 1480 300 0 0 {name=l180 lab=vref}
C {lab_pin.sym} 1520 330 0 1 {name=l181 lab=sboost}
C {lab_pin.sym} 1520 300 0 1 {name=l182 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 300 0 0 {name=CB model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l183 lab=vstore}
C {lab_pin.sym} 1620 330 0 1 {name=l184 lab=sboost}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 400 0 0 {name=MBD L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l185 lab=sboost}
C {lab_pin.sym} 1480 400 0 0 {name=l186 lab=sboost}
C {lab_pin.sym} 1520 430 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 1520 400 0 1 {name=l188 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 200 0 0 {name=MP1 L=3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l73 lab=mirror}
C {lab_pin.sym} 1180 200 0 0 {name=l74 lab=vref}
C {lab_pin.sym} 1220 230 0 1 {name=l75 lab=tail}
C {lab_pin.sym} 1220 200 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 200 0 0 {name=MP2 L=3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l77 lab=comp}
C {lab_pin.sym} 1380 200 0 0 {name=l78 lab=vin}
C {lab_pin.sym} 1420 230 0 1 {name=l79 lab=tail}
C {lab_pin.sym} 1420 200 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 100 0 0 {name=ML1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l81 lab=vstore}
C {lab_pin.sym} 1180 100 0 0 {name=l82 lab=mirror}
C {lab_pin.sym} 1220 130 0 1 {name=l83 lab=mirror}
C {lab_pin.sym} 1220 100 0 1 {name=l84 lab=vstore}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 100 0 0 {name=ML2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l85 lab=vstore}
C {lab_pin.sym} 1380 100 0 0 {name=l86 lab=mirror}
C {lab_pin.sym} 1420 130 0 1 {name=l87 lab=comp}
C {lab_pin.sym} 1420 100 0 1 {name=l88 lab=vstore}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MQR L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l89 lab=vstore}
C {lab_pin.sym} 1380 0 0 0 {name=l90 lab=qgood}
C {lab_pin.sym} 1420 30 0 1 {name=l91 lab=comp}
C {lab_pin.sym} 1420 0 0 1 {name=l92 lab=vstore}
T {Schmitt trigger} 1700 -160 0 0 0.4 0.4 {}
T {Cleans the slow comp edge. Minimum input devices keep the
load on comp small, which sets the release delay, and the
long feedback pair MSPF and MSNF keep the hysteresis small.} 1700 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 0 0 0 {name=MSP1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l93 lab=vstore}
C {lab_pin.sym} 1680 0 0 0 {name=l94 lab=comp}
C {lab_pin.sym} 1720 30 0 1 {name=l95 lab=schp}
C {lab_pin.sym} 1720 0 0 1 {name=l96 lab=vstore}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 100 0 0 {name=MSP2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 70 0 1 {name=l97 lab=schp}
C {lab_pin.sym} 1680 100 0 0 {name=l98 lab=comp}
C {lab_pin.sym} 1720 130 0 1 {name=l99 lab=sch}
C {lab_pin.sym} 1720 100 0 1 {name=l100 lab=vstore}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 200 0 0 {name=MSN2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 170 0 1 {name=l101 lab=sch}
C {lab_pin.sym} 1680 200 0 0 {name=l102 lab=comp}
C {lab_pin.sym} 1720 230 0 1 {name=l103 lab=schn}
C {lab_pin.sym} 1720 200 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 300 0 0 {name=MSN1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 270 0 1 {name=l105 lab=schn}
C {lab_pin.sym} 1680 300 0 0 {name=l106 lab=comp}
C {lab_pin.sym} 1720 330 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1720 300 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 50 0 0 {name=MSPF L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 20 0 1 {name=l109 lab=schp}
C {lab_pin.sym} 1880 50 0 0 {name=l110 lab=sch}
C {lab_pin.sym} 1920 80 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1920 50 0 1 {name=l112 lab=vstore}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 250 0 0 {name=MSNF L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 220 0 1 {name=l113 lab=vstore}
C {lab_pin.sym} 1880 250 0 0 {name=l114 lab=sch}
C {lab_pin.sym} 1920 280 0 1 {name=l115 lab=schn}
C {lab_pin.sym} 1920 250 0 1 {name=l116 lab=vss}
T {start-up qualifier} 2200 -160 0 0 0.4 0.4 {}
T {A replica of the reference's kind: four 0.42/0.9 natives
pull qb up and a thick-oxide NMOS on qin pulls it down, so
the let-go level follows the corners as the comparator's trip
does and stays 0.15 V or more below it. qin is vqual while
the comparator says bad and the store while it says good, so
once pg is high the qualifier takes it back only at 6/7 of its
let-go, under the falling threshold. CQ holds qb high on a
fast rise. MQIP and MQIN give qgood for MQR.} 2200 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2200 0 0 0 {name=MQP1 L=0.9 W=0.42 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l117 lab=vstore}
C {lab_pin.sym} 2180 0 0 0 {name=l118 lab=qb}
C {lab_pin.sym} 2220 30 0 1 {name=l119 lab=qnat1}
C {lab_pin.sym} 2220 0 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2200 100 0 0 {name=MQP2 L=0.9 W=0.42 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2220 70 0 1 {name=l121 lab=qnat1}
C {lab_pin.sym} 2180 100 0 0 {name=l122 lab=qb}
C {lab_pin.sym} 2220 130 0 1 {name=l123 lab=qnat2}
C {lab_pin.sym} 2220 100 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2200 200 0 0 {name=MQP3 L=0.9 W=0.42 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2220 170 0 1 {name=l125 lab=qnat2}
C {lab_pin.sym} 2180 200 0 0 {name=l126 lab=qb}
C {lab_pin.sym} 2220 230 0 1 {name=l127 lab=qnat3}
C {lab_pin.sym} 2220 200 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2200 300 0 0 {name=MQP4 L=0.9 W=0.42 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2220 270 0 1 {name=l129 lab=qnat3}
C {lab_pin.sym} 2180 300 0 0 {name=l130 lab=qb}
C {lab_pin.sym} 2220 330 0 1 {name=l131 lab=qb}
C {lab_pin.sym} 2220 300 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 400 0 0 {name=MQN L=1 W=0.7 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 370 0 1 {name=l133 lab=qb}
C {lab_pin.sym} 2180 400 0 0 {name=l134 lab=qin}
C {lab_pin.sym} 2220 430 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 2220 400 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 400 0 0 {name=CQ model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2340 370 0 1 {name=l137 lab=vstore}
C {lab_pin.sym} 2340 430 0 1 {name=l138 lab=qb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 550 0 0 {name=MQIP L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 520 0 1 {name=l139 lab=vstore}
C {lab_pin.sym} 2180 550 0 0 {name=l140 lab=qb}
C {lab_pin.sym} 2220 580 0 1 {name=l141 lab=qgood}
C {lab_pin.sym} 2220 550 0 1 {name=l142 lab=vstore}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 650 0 0 {name=MQIN L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 620 0 1 {name=l143 lab=qgood}
C {lab_pin.sym} 2180 650 0 0 {name=l144 lab=qb}
C {lab_pin.sym} 2220 680 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 2220 650 0 1 {name=l146 lab=vss}
T {output} 2700 -160 0 0 0.4 0.4 {}
T {pg is the NOR of bad and qb, so qb alone holds pg low while
the store is too low for the comparator. Standard-threshold
PMOS in the NOR, since lvt ones leaked pg up to 0.23 V at a
0.25 V store at fs, 70 C. The 1.5 um pull-downs hold pg
against the load switch's gate.} 2700 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 0 0 0 {name=MI1P L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=l147 lab=vstore}
C {lab_pin.sym} 2680 0 0 0 {name=l148 lab=sch}
C {lab_pin.sym} 2720 30 0 1 {name=l149 lab=bad}
C {lab_pin.sym} 2720 0 0 1 {name=l150 lab=vstore}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 100 0 0 {name=MI1N L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 70 0 1 {name=l151 lab=bad}
C {lab_pin.sym} 2680 100 0 0 {name=l152 lab=sch}
C {lab_pin.sym} 2720 130 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 2720 100 0 1 {name=l154 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2900 0 0 0 {name=MO1P L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -30 0 1 {name=l155 lab=vstore}
C {lab_pin.sym} 2880 0 0 0 {name=l156 lab=bad}
C {lab_pin.sym} 2920 30 0 1 {name=l157 lab=nor}
C {lab_pin.sym} 2920 0 0 1 {name=l158 lab=vstore}
C {sky130_fd_pr/pfet_01v8.sym} 2900 100 0 0 {name=MO2P L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 70 0 1 {name=l159 lab=nor}
C {lab_pin.sym} 2880 100 0 0 {name=l160 lab=qb}
C {lab_pin.sym} 2920 130 0 1 {name=l161 lab=pg}
C {lab_pin.sym} 2920 100 0 1 {name=l162 lab=vstore}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2900 200 0 0 {name=MO1N L=0.5 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2920 170 0 1 {name=l163 lab=pg}
C {lab_pin.sym} 2880 200 0 0 {name=l164 lab=bad}
C {lab_pin.sym} 2920 230 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 2920 200 0 1 {name=l166 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3100 200 0 0 {name=MO2N L=0.5 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3120 170 0 1 {name=l167 lab=pg}
C {lab_pin.sym} 3080 200 0 0 {name=l168 lab=qb}
C {lab_pin.sym} 3120 230 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 3120 200 0 1 {name=l170 lab=vss}
T {tap select} 1000 -160 0 0 0.4 0.4 {}
T {The comparator's own decision switches its input vin from
vtap (MTR, while bad) to div5 (MTF, while good), and the
qualifier's gate qin from vqual (MQT) to the store (MQF).
pg then falls at about 0.78 of the rising store level, on
every cycle, since the divider itself never changes.
Shorting a divider element instead left its MIM empty when
pg fell, and the next rise came up to 0.2 V early. sch and
bad drive the switches, so that pg carries no switch gate.
MTR and MTF at L = 0.35: at L = 0.5, with 0.57 V of gate
drive at the fall, MTF lagged div5 by microseconds at sf, 0 C
and pg released 4 us late. MQT and MQF are standard-threshold,
since an lvt switch leaked about a nanoampere from the store
into vqual and moved both thresholds by up to 28 mV.} 1000 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=MTR L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l189 lab=vtap}
C {lab_pin.sym} 980 0 0 0 {name=l190 lab=sch}
C {lab_pin.sym} 1020 30 0 1 {name=l191 lab=vin}
C {lab_pin.sym} 1020 0 0 1 {name=l192 lab=vstore}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 100 0 0 {name=MTF L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l193 lab=div5}
C {lab_pin.sym} 980 100 0 0 {name=l194 lab=bad}
C {lab_pin.sym} 1020 130 0 1 {name=l195 lab=vin}
C {lab_pin.sym} 1020 100 0 1 {name=l196 lab=vstore}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MQT L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l197 lab=vqual}
C {lab_pin.sym} 980 200 0 0 {name=l198 lab=sch}
C {lab_pin.sym} 1020 230 0 1 {name=l199 lab=qin}
C {lab_pin.sym} 1020 200 0 1 {name=l200 lab=vstore}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=MQF L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l201 lab=vstore}
C {lab_pin.sym} 980 300 0 0 {name=l202 lab=bad}
C {lab_pin.sym} 1020 330 0 1 {name=l203 lab=qin}
C {lab_pin.sym} 1020 300 0 1 {name=l204 lab=vstore}
