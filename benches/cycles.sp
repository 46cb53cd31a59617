* RIBAR power-good detector, repeated cycles of the store

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/store.sp

* store ramp: 0 V to the top, then twice down to the bottom and back, all at one rate
.param rate=1e3 top=1.3 bottom=0.7
.param leg={(top - bottom)/rate}
.param t1={top/rate}
.param t2={t1 + leg} t3={t2 + leg} t4={t3 + leg} t5={t4 + leg}

vsrc src 0 pwl(0 0 {t1} {top} {t2} {bottom} {t3} {top} {t4} {bottom} {t5} {top})
rsrc src vstore 100
xstore vstore 0 store
xdut vstore pg 0 detector

* load-switch gate estimate
cload pg 0 10f

.control
set num_threads=1
save v(vstore) v(pg)

* edges where pg crosses half the store, each searched after the one before, since pg and
* half the store start level at 0 V
let worst_hyst = 1
let lowest_rise = 10
let highest_rise = 0
foreach rate 1e3 1e4
    alterparam rate=$rate
    reset
    let span = 3.7/$rate
    let step = 1e-3/$rate
    tran $&step $&span 0 $&step
    let edge = v(pg) - v(vstore)/2
    let t_start = 0.5/$rate
    meas tran t_rise1 when edge=0 rise=1 td=t_start > /dev/null
    meas tran t_fall1 when edge=0 fall=1 td=t_rise1 > /dev/null
    meas tran t_rise2 when edge=0 rise=1 td=t_fall1 > /dev/null
    meas tran t_fall2 when edge=0 fall=1 td=t_rise2 > /dev/null
    meas tran t_rise3 when edge=0 rise=1 td=t_fall2 > /dev/null
    meas tran v_rise1 find v(vstore) at=t_rise1 > /dev/null
    meas tran v_fall1 find v(vstore) at=t_fall1 > /dev/null
    meas tran v_rise2 find v(vstore) at=t_rise2 > /dev/null
    meas tran v_fall2 find v(vstore) at=t_fall2 > /dev/null
    meas tran v_rise3 find v(vstore) at=t_rise3 > /dev/null
    echo "cycles at $rate V/s: rise $&v_rise1, fall $&v_fall1, rise $&v_rise2, fall $&v_fall2, rise $&v_rise3"
    let worst_hyst = min(worst_hyst, min(v_rise2 - v_fall1, v_rise3 - v_fall2))
    let lowest_rise = min(lowest_rise, min(v_rise2, v_rise3))
    let highest_rise = max(highest_rise, max(v_rise2, v_rise3))
end

* figures
let hyst_repeat_mv = 1000*worst_hyst
let rise_repeat_min_v = lowest_rise
let rise_repeat_max_v = highest_rise
print hyst_repeat_mv rise_repeat_min_v rise_repeat_max_v
.endc

.end
