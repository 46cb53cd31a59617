* loadsw: load switch drop and off leakage
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/load_switch.spice

.param vdd=1.2

* on: pg and en rise at 100 ns, 200 uA drawn from 300 ns
Vstore_on supply_on 0 {vdd}
Rstore_on supply_on store_on 1
Vpg_on pg_drive_on 0 pwl(0 0 100n 0 110n {vdd})
Rpg_on pg_drive_on pg_on 10k
Ven_on en_drive_on 0 pwl(0 0 100n 0 110n {vdd})
Ren_on en_drive_on en_on 10k
Xon store_on pg_on en_on load_on 0 load_switch
Cload_on load_on 0 1p
Iload_on load_on 0 pwl(0 0 300n 0 310n 200u)

* off: pg high, en held low, rail held at 0 V
Vstore_off supply_off 0 {vdd}
Rstore_off supply_off store_off 1
Vpg_off pg_drive_off 0 pwl(0 0 100n 0 110n {vdd})
Rpg_off pg_drive_off pg_off 10k
Ven_off en_drive_off 0 0
Ren_off en_drive_off en_off 10k
Xoff store_off pg_off en_off load_off 0 load_switch
Vrail_off load_off 0 0

.save v(store_on) v(load_on) i(Vrail_off)

.control
set num_threads=1
tran 1n 2u

let drop_mv_t = (v(store_on) - v(load_on))*1e3
let leak_na_t = i(Vrail_off)*1e9
meas tran drop_mv avg drop_mv_t from=1.5u to=2u
meas tran leak_off_na avg leak_na_t from=1.5u to=2u
.endc
.end
