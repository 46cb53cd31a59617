* clamp: store clamp I-V at one corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/clamp.spice

* store forced through a small series resistance
Vforce force 0 0
Rseries force vstore 10
Xdut vstore 0 clamp

.save v(vstore) i(Vforce)

.control
set num_threads=1
dc Vforce 0.6 2.1 0.002

* current into the clamp, positive
let iclamp = -i(Vforce)
meas dc clamp_v_50ua_v find v(vstore) when iclamp=50e-6
meas dc clamp_v_100ua_v find v(vstore) when iclamp=100e-6
meas dc clamp_v_140ua_v find v(vstore) when iclamp=140e-6
meas dc clamp_v_150ua_v find v(vstore) when iclamp=150e-6
let iclamp_ua = iclamp*1e6
meas dc clamp_i_1v80_ua find iclamp_ua when v(vstore)=1.80
let iclamp_na = iclamp*1e9
meas dc leak_1v05_na find iclamp_na when v(vstore)=1.05
meas dc leak_1v10_na find iclamp_na when v(vstore)=1.10
meas dc leak_1v23_na find iclamp_na when v(vstore)=1.23
meas dc leak_1v25_na find iclamp_na when v(vstore)=1.25
meas dc leak_1v43_na find iclamp_na when v(vstore)=1.43
meas dc leak_1v45_na find iclamp_na when v(vstore)=1.45
meas dc leak_1v55_na find iclamp_na when v(vstore)=1.55
.endc
.end
