RIBAR rectifier alone: store voltage at -10 dBm available into 20 kOhm
.include fixtures/rf_drive.sp
.include fixtures/match_values.sp

* available power sets each half's open-circuit amplitude: pav = amp^2/200
.param pav_dbm=-10
.param amp={sqrt(200*pwr(10, (pav_dbm-30)/10))}

xsource src_p src_n rf_source amp={amp} freq=900e6
xmatch src_p src_n rf_p rf_n lmatch ls={lmatch_ls} cp={lmatch_cp} q=30 freq=900e6
xdut rf_p rf_n vstore 0 rectifier

* a 5.5 pF store of three kit MIM units settles within the run; precharged near its level
xstore1 vstore 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xstore2 vstore 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xstore3 vstore 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30
rload vstore 0 20k
.ic v(vstore)=1.0

.control
set num_threads=1
save v(vstore)
tran 20p 1.6u 0 20p

* last 100 RF cycles, and the 100 before them for the drift
meas tran vout_v avg v(vstore) from=1.48889u to=1.6u
meas tran vout_before_v avg v(vstore) from=1.37778u to=1.48889u
let drift_mv = 1000*(vout_v - vout_before_v)
let pce_available_pct = 100*vout_v*vout_v/20e3/100e-6
print drift_mv pce_available_pct
.endc
.end
