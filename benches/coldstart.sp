RIBAR cold start from an empty store at -12 dBm available
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/clamp.spice
.include ../build/xschem/load_switch.spice
.include ../spice/store.sp
.include ../spice/ribar.sp
.include fixtures/rf_drive.sp
.include fixtures/match_values.sp

* available power sets each half's open-circuit amplitude: pav = amp^2/200
.param pav_dbm=-12
.param amp={sqrt(200*pwr(10, (pav_dbm-30)/10))}

xsource src_p src_n rf_source amp={amp} freq=900e6
xmatch src_p src_n rf_p rf_n lmatch ls={lmatch_ls} cp={lmatch_cp} q=30 freq=900e6
xdut rf_p rf_n vstore pg en vload 0 ribar
ren en vstore 100k
rrail vload 0 100k

* a second clamp on its own forced node, for the knee at this corner; it idles at 0 V in the transient
vknee knee 0 0
xknee knee 0 clamp

.control
set num_threads=1
save v(vstore) v(pg) v(vload) v(knee) i(vknee)
* stop 2 us after pg rises, with a hard stop at 33 us
stop when v(pg) > 0.7
tran 20p 33u 0 20p uic
let t_end = time[length(time)-1]
if t_end < 32.9u
  let t_stop = t_end + 2u
  delete all
  stop when time > $&t_stop
  resume
end
write coldstart.raw v(vstore) v(pg) v(vload)

* pg counts as asserted above half the store
let pg_margin = v(pg) - 0.5*v(vstore)
let rail_margin = v(vload) - 0.9*v(vstore)
meas tran t_pg when pg_margin=0.02 rise=1
meas tran vstore_first_pg_v find v(vstore) when pg_margin=0.02 rise=1
meas tran t_rail when rail_margin=0 rise=1 from=$&t_pg
meas tran vstore_min_v min v(vstore) from=$&t_pg
meas tran vload_min_v min v(vload)
let t_pg_us = t_pg*1e6
let t_rail_us = t_rail*1e6
print t_pg_us t_rail_us
let t_pg2 = 0
meas tran t_pg2 when pg_margin=0.02 rise=2
if t_pg2 > 0
  let pg_period_us = (t_pg2 - t_pg)*1e6
  print pg_period_us
end

* clamp knee (2 uA) against the store level at the first pg rise
set first_pg = "$&vstore_first_pg_v"
delete all
dc vknee 0.8 2.0 0.002
let iknee = -i(vknee)
meas dc knee_v find v(knee) when iknee=2e-6
let clamp_headroom_mv = 1000*(knee_v - $first_pg)
print clamp_headroom_mv
.endc
.end
