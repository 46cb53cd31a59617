RIBAR cold start from an empty store at -12 dBm available
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/rect_stage.spice
.include ../build/xschem/clamp.spice
.include ../build/xschem/detector.spice
.include ../build/xschem/load_switch.spice
.include ../spice/store.sp
.include ../spice/rectifier.sp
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

.control
set num_threads=1
save v(vstore) v(pg) v(vload)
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
let t_pg_us = t_pg*1e6
let t_rail_us = t_rail*1e6
print t_pg_us t_rail_us
let t_pg2 = 0
meas tran t_pg2 when pg_margin=0.02 rise=2
if t_pg2 > 0
  let pg_period_us = (t_pg2 - t_pg)*1e6
  print pg_period_us
end
.endc
.end
