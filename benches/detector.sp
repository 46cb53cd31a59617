* RIBAR power-good detector bench

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/store.sp

.param vdd=1.2
.csparam hold_level={vdd}
.param t1=180u v1=1.8 t2=360u v2=0 t3=361u v3=0 t4=362u v4=0 t5=363u v5=0

* store driven through a source resistance
vsrc src 0 pwl(0 0 {t1} {v1} {t2} {v2} {t3} {v3} {t4} {v4} {t5} {v5})
rsrc src vstore 1k
xstore vstore 0 store
vsense vstore vdet 0
xdut vdet pg 0 detector

* load-switch gate estimate
cload pg 0 10f

.control
set num_threads=1
save v(vstore) v(pg) i(vsense) v(xdut.vref) v(xdut.vtap) v(xdut.qb)

* coarse ramp, 10 mV/us up to 1.8 V and back
tran 0.1u 360u 0 0.2u

* comparator's own trip (tap crossing the reference) and the start-up qualifier's let-go (qb
* through half the store), both quasi-static on the coarse ramp
meas tran t_trip when v(xdut.vtap)=v(xdut.vref) rise=1 td=1u > /dev/null
meas tran v_trip find v(vstore) at=t_trip > /dev/null
let qb_half = v(xdut.qb) - v(vstore)/2
meas tran t_qual when qb_half=0 fall=1 > /dev/null
meas tran v_qual find v(vstore) at=t_qual > /dev/null
set v_trip = "$&v_trip"
set v_qual = "$&v_qual"
meas tran t_up when v(vstore)=0.8 rise=1 > /dev/null
meas tran pg_coarse max v(pg) from=0 to=t_up > /dev/null
meas tran t_rise when v(pg)=0.4 rise=1 > /dev/null
meas tran v_rise find v(vstore) at=t_rise > /dev/null
meas tran t_fall when v(pg)=0.4 fall=1 > /dev/null
meas tran v_fall find v(vstore) at=t_fall > /dev/null
let rise_low = v_rise - 0.05
let rise_high = v_rise + 0.05
let fall_high = v_fall + 0.05
let fall_low = 0.3
let slow_end = 240e-6 + (fall_high - fall_low)/500
set rise_low = "$&rise_low"
set rise_high = "$&rise_high"
set fall_high = "$&fall_high"
set fall_low = "$&fall_low"
set slow_end = "$&slow_end"
set pg_coarse = "$&pg_coarse"

* slow ramps at 0.5 mV/us, 50 mV either side of the rising crossing and from 50 mV above the
* falling one down to 0.3 V, since at ss_cold the divider and reference run within a few
* millivolts of each other there, and pg can stay high until the store itself pulls it down
alterparam t1=20u
alterparam v1=$rise_low
alterparam t2=220u
alterparam v2=$rise_high
alterparam t3=240u
alterparam v3=$fall_high
alterparam t4=$slow_end
alterparam v4=$fall_low
alterparam t5=2
alterparam v5=$fall_low
reset
tran 0.1u $slow_end 0 0.5u
meas tran t_rise when v(pg)=0.4 rise=1 > /dev/null
meas tran v_rise find v(vstore) at=t_rise > /dev/null
meas tran t_fall when v(pg)=0.4 fall=1 > /dev/null
meas tran v_fall find v(vstore) at=t_fall > /dev/null
set slow_rise = "$&v_rise"
set slow_fall = "$&v_fall"

* fast ramp, 0 to 0.8 V in 5 us
alterparam t1=5u
alterparam v1=0.8
alterparam t2=6u
alterparam v2=0.8
alterparam t3=7u
alterparam v3=0.8
alterparam t4=8u
alterparam v4=0.8
alterparam t5=9u
alterparam v5=0.8
reset
tran 10n 6u 0 10n
meas tran pg_fast max v(pg) from=0 to=5u > /dev/null
set pg_fast = "$&pg_fast"

* 1 V/us ramp to 1.8 V, held there, then held at vdd, then a fall at 0.2 V/us to 0.3 V
* The 1.8 V hold lets a slow corner's pg rise before the store comes down to vdd, and the
* run goes on long enough for the slowest ss_cold release seen under mismatch.
alterparam t1=1.8u
alterparam v1=1.8
alterparam t2=5u
alterparam v2=1.8
alterparam t3=7u
alterparam v3=$&hold_level
alterparam t4=15u
alterparam v4=$&hold_level
alterparam t5=19.5u
alterparam v5=0.3
reset
tran 10n 40u 0 10n
meas tran t_up when v(vstore)=0.8 rise=1 > /dev/null
meas tran pg_step max v(pg) from=0 to=t_up > /dev/null
meas tran t_first when v(pg)=0.4 rise=1 > /dev/null
meas tran v_first find v(vstore) at=t_first > /dev/null
meas tran idd avg i(vsense) from=10u to=15u > /dev/null
let qb_half = v(xdut.qb) - v(vstore)/2
meas tran t_letgo when qb_half=0 fall=1 > /dev/null
meas tran vref_letgo find v(xdut.vref) at=t_letgo > /dev/null
meas tran vref_hold find v(xdut.vref) at=14.9u > /dev/null
meas tran t_cross when v(vstore)=$slow_fall fall=1 td=15u > /dev/null
meas tran t_drop when v(pg)=0.4 fall=1 td=15u > /dev/null

* figures
let vth_rise_v = $slow_rise
let vth_fall_v = $slow_fall
let hyst_mv = 1000*(vth_rise_v - vth_fall_v)
let pg_ramp_max_v = max(max($pg_coarse, $pg_fast), pg_step)
let vstore_first_pg_v = v_first
let idd_1v2_na = 1e9*idd
let t_release_us = 1e6*(t_drop - t_cross)
let comp_trip_v = $v_trip
let qual_release_v = $v_qual
let qual_margin_mv = 1000*(comp_trip_v - qual_release_v)
let vref_lag_mv = 1000*(vref_hold - vref_letgo)
print vth_rise_v vth_fall_v hyst_mv pg_ramp_max_v vstore_first_pg_v idd_1v2_na t_release_us
print comp_trip_v qual_release_v qual_margin_mv vref_lag_mv
.endc

.end
