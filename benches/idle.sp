* idle: drain of the clamp, detector and load switch with the store held at 1.2 V, pg high, en low
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/clamp.spice
.include ../build/xschem/detector.spice
.include ../build/xschem/load_switch.spice

.param vdd=1.2
.csparam hold_level={vdd}
.param t_peak=18u v_peak=1.8 t_hold=19u t_down=20u

* store from a source, each block fed through its own probe
vstore store 0 pwl(0 0 {t_peak} {v_peak} {t_hold} {v_peak} {t_down} {vdd})
vclamp store store_clamp 0
vdetector store store_detector 0
vswitch store store_switch 0
xclamp store_clamp 0 clamp
xdet store_detector pg 0 detector
xswitch store_switch pg en vload 0 load_switch
ven en 0 0
rrail vload 0 100k

* wire estimates of spice/ribar.sp
cwire_pg pg 0 5f
cwire_rail vload 0 20f

.control
set num_threads=1
save v(store) v(pg) i(vstore) i(vclamp) i(vdetector) i(vswitch)

* ramp at 0.1 V/us to 1.8 V: where pg first rises
tran 10n 18u 0 20n
let pg_margin = v(pg) - 0.5*v(store)
meas tran t_rise when pg_margin=0.02 rise=1 > /dev/null
meas tran v_rise find v(store) at=t_rise > /dev/null

* The same ramp stops 50 mV above that level, or at vdd if higher, and comes down to vdd. The
* window starts 25 us later, because at ss_cold the clamp takes about 10 us to recover from the fall.
let v_peak = v_rise + 0.05
if v_peak < hold_level
  let v_peak = hold_level
end
let t_peak = v_peak/0.1e6
let t_hold = t_peak + 2u
let t_down = t_hold + 1u
let t_start = t_down + 25u
let t_stop = t_start + 5u
set v_peak = "$&v_peak"
set t_peak = "$&t_peak"
set t_hold = "$&t_hold"
set t_down = "$&t_down"
set t_start = "$&t_start"
set t_stop = "$&t_stop"
alterparam v_peak=$v_peak
alterparam t_peak=$t_peak
alterparam t_hold=$t_hold
alterparam t_down=$t_down
reset
tran 10n $t_stop 0 20n

* mean currents out of the store source and into each block over the last 5 us
let ip_na_t = -1e9*i(vstore)
let clamp_na_t = 1e9*i(vclamp)
let detector_na_t = 1e9*i(vdetector)
let loadsw_na_t = 1e9*i(vswitch)
meas tran ip_idle_na avg ip_na_t from=$t_start to=$t_stop
meas tran clamp_idle_na avg clamp_na_t from=$t_start to=$t_stop
meas tran detector_idle_na avg detector_na_t from=$t_start to=$t_stop
meas tran loadsw_idle_na avg loadsw_na_t from=$t_start to=$t_stop
meas tran store_idle_v avg v(store) from=$t_start to=$t_stop
meas tran pg_idle_min_v min v(pg) from=$t_start to=$t_stop
let store_peak_v = $v_peak
print store_peak_v
.endc
.end
