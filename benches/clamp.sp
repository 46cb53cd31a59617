* clamp: store clamp I-V and fast-edge peak at one corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/clamp.spice
.include ../spice/store.sp

* I-V: store forced through a small series resistance
Vforce force 0 0
Rseries force vstore 10
Xdut vstore 0 clamp

* fast edge: the -5 dBm rectifier current switched onto the store at 1.2 V
Xstore edge 0 store
Iedge 0 edge pwl(0 0 10n 140u)
Xedge edge 0 clamp
.ic v(edge)=1.2

.save v(vstore) i(Vforce) v(edge)

.control
set num_threads=1
dc Vforce 0.6 2.1 0.002

* current into the clamp, positive
let iclamp = -i(Vforce)
meas dc knee_v find v(vstore) when iclamp=2e-6
meas dc clamp_v_20ua_v find v(vstore) when iclamp=20e-6
meas dc clamp_v_100ua_v find v(vstore) when iclamp=100e-6
meas dc clamp_v_140ua_v find v(vstore) when iclamp=140e-6
let iclamp_ua = iclamp*1e6
meas dc clamp_i_1v80_ua find iclamp_ua when v(vstore)=1.80

* leakage at the highest rising thresholds plus three sigma
let iclamp_na = iclamp*1e9
meas dc leak_1v15_na find iclamp_na when v(vstore)=1.15
meas dc leak_1v25_na find iclamp_na when v(vstore)=1.25
meas dc leak_1v35_na find iclamp_na when v(vstore)=1.35
meas dc leak_1v40_na find iclamp_na when v(vstore)=1.40

* the shunt gate must follow a 1.4 V/us edge
tran 2n 6u
meas tran edge_peak_v max v(edge)
meas tran edge_end_v find v(edge) at=6u
.endc
.end
