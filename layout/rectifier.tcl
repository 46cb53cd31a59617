# Rectifier layout: two stages of the RF rectifier, drawn with the kit's device generators

snap internal
cellname create rectifier
load rectifier
cellname delete (UNNAMED)
drc off

# geometry helpers, in um; every stage shape is offset by ::stage_y
set stage_y 0

proc um {value} {
    return [expr {round($value * 200)}]
}

proc rect {layer x0 y0 x1 y1} {
    set y0 [expr {$y0 + $::stage_y}]
    set y1 [expr {$y1 + $::stage_y}]
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

# Vias with their metal pads: each metal must run past a via on at least one side
array set margin {via1 {metal1 0.03 metal2 0.03} via2 {metal2 0.07 metal3 0.07} via3 {metal3 0.07 metal4 0.07}}
proc via {layers x y {size 0.26}} {
    foreach layer $layers {
        foreach {metal extra} $::margin($layer) {
            set half [expr {$size / 2.0 + $extra}]
            rect $metal [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        }
    }
    set half [expr {$size / 2.0}]
    foreach layer $layers {
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# metal2 strap at height y, with a via1 onto every metal1 finger listed
proc strap {y x0 x1 fingers} {
    rect metal2 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
    foreach x $fingers {
        via via1 $x $y
    }
}

# Place a kit device with its origin at (x, y); flip mirrors it left to right.
# Every device used here is drawn symmetric about its origin.
proc place {name device x y flip args} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    if {$flip} {
        sideways
    }
    lassign [box values] x0 y0 x1 y1
    move to [expr {[um $x] - ($x1 - $x0) / 2}] [expr {[um [expr {$y + $::stage_y}]] - ($y1 - $y0) / 2}]
    select clear
}

# finger centres of a device placed at x
proc fingers {x offsets} {
    set list {}
    foreach offset $offsets {
        lappend list [expr {$x + $offset}]
    }
    return $list
}

# One stage, NMOS row on top (vlo) and PMOS row below (vhi). The a side (rf_p coupling) is
# on the left, the b side on the right, mirrored about x = 0.
set yn 4.6
set yp -4.6
set nmos_source {-0.96 0 0.96}
set nmos_drain {-0.48 0.48}
set pmos_source {-1.92 -0.96 0 0.96 1.92}
set pmos_drain {-1.44 -0.48 0.48 1.44}

proc stage {index} {
    global yn yp nmos_source nmos_drain pmos_source pmos_drain

    # deep n-well on vhi, isolated p-well for the NMOS row
    rect dnwell -8.4 -8.5 8.4 9.6
    rect nwell -8.9 -9.0 8.9 10.1
    rect pwell -6.6 0.0 6.6 8.5

    # main and auxiliary devices; the guard ring column on the source side carries metal1
    set nmos sky130_fd_pr__nfet_01v8_lvt
    set pmos sky130_fd_pr__pfet_01v8
    place m1_$index $nmos -4.5 $yn 0 w 5 l 0.15 nf 4 viagl 100
    place m2_$index $nmos 4.5 $yn 0 w 5 l 0.15 nf 4 viagr 100
    place m3_$index $pmos -5.4 $yp 0 w 5 l 0.15 nf 8 viagr 100
    place m4_$index $pmos 5.4 $yp 0 w 5 l 0.15 nf 8 viagl 100
    place m5_$index $nmos -1.2 $yn 0 w 0.42 l 0.15 nf 1 botc 0
    place m6_$index $pmos 1.2 $yp 0 w 0.42 l 0.15 nf 1 botc 0

    # coupling capacitors, bottom plates outward
    set mim sky130_fd_pr__cap_mim_m3_1
    place c1_$index $mim -23.0 0 1 w 22.2 l 22.2 bconnect 0
    place c2_$index $mim 23.0 0 0 w 22.2 l 22.2 bconnect 0
    place c3_$index $mim -1.67 14.15 0 w 5.7 l 5.7 bconnect 0
    place c4_$index $mim 1.67 -14.15 1 w 5.7 l 5.7 bconnect 0

    # NMOS row: vlo, a (M1 drain to M5 gate), b (M2 drain)
    set vlo [concat -6.03 6.03 -0.98 [fingers -4.5 $nmos_source] [fingers 4.5 $nmos_source]]
    strap [expr {$yn - 1.0}] -6.18 6.18 $vlo
    strap [expr {$yn + 1.0}] -9.5 -1.05 [concat -1.2 [fingers -4.5 $nmos_drain]]
    strap [expr {$yn + 1.0}] 3.87 9.5 [fingers 4.5 $nmos_drain]

    # PMOS row: vhi, a (M3 drain to M4 gate), b (M4 drain to M3 and M6 gates)
    set vhi [concat -2.91 2.91 0.98 [fingers -5.4 $pmos_source] [fingers 5.4 $pmos_source]]
    strap [expr {$yp - 1.0}] -7.47 7.47 $vhi
    strap [expr {$yp + 1.5}] -9.5 8.45 [concat 8.3 [fingers -5.4 $pmos_drain]]
    strap [expr {$yp + 0.5}] -8.45 9.5 [concat -8.3 1.2 [fingers 5.4 $pmos_drain]]

    # drive node buses
    rect metal2 -9.5 [expr {$yp + 1.35}] -9.1 [expr {$yn + 1.15}]
    rect metal2 9.1 [expr {$yp + 0.35}] 9.5 [expr {$yn + 1.15}]

    # gate wiring: M1 gna, M2 gnb, M3 b, M4 a
    rect metal1 -4.885 [expr {$yn + 2.66}] -2.285 [expr {$yn + 2.89}]
    rect metal1 -5.365 [expr {$yn - 2.89}] -2.285 [expr {$yn - 2.66}]
    rect metal1 -2.515 [expr {$yn - 2.89}] -2.285 9.75
    rect metal1 2.285 [expr {$yn + 2.66}] 5.365 [expr {$yn + 2.89}]
    rect metal1 2.285 [expr {$yn - 2.89}] 4.885 [expr {$yn - 2.66}]
    rect metal1 2.285 -9.75 2.515 [expr {$yn + 2.89}]
    rect metal1 -8.415 [expr {$yp + 2.705}] -3.575 [expr {$yp + 2.935}]
    rect metal1 -8.415 [expr {$yp - 2.935}] -4.055 [expr {$yp - 2.705}]
    rect metal1 -8.415 [expr {$yp - 2.935}] -8.185 [expr {$yp + 2.935}]
    rect metal1 4.055 [expr {$yp + 2.705}] 8.415 [expr {$yp + 2.935}]
    rect metal1 3.575 [expr {$yp - 2.935}] 8.415 [expr {$yp - 2.705}]
    rect metal1 8.185 [expr {$yp - 2.935}] 8.415 [expr {$yp + 2.935}]

    # auxiliary devices: M5 (gna to vlo, gate a), M6 (gnb to vhi, gate b)
    rect metal1 -2.515 [expr {$yn - 0.3}] -1.305 [expr {$yn - 0.07}]
    rect metal1 -1.095 [expr {$yn - 1.15}] -0.865 [expr {$yn - 0.1}]
    rect metal1 -1.345 [expr {$yn + 0.25}] -1.055 [expr {$yn + 1.15}]
    rect metal1 1.305 [expr {$yp - 0.3}] 2.515 [expr {$yp - 0.07}]
    rect metal1 0.865 [expr {$yp - 1.15}] 1.095 [expr {$yp - 0.1}]
    rect metal1 1.055 [expr {$yp + 0.25}] 1.345 [expr {$yp + 0.65}]

    # top plates down to the drive and gate nodes. Each metal3 landing keeps 1.2 um from any
    # bottom plate (capm.2b_a, KLayout only) and 1.34 um from the MIM itself (capm.11, Magic only).
    rect metal4 -11.5 -0.4 -9.0 0.4
    rect metal3 -9.6 -0.3 -9.0 0.3
    via {via2 via3} -9.3 0 0.4
    rect metal4 11.5 -0.4 9.0 0.4
    rect metal3 9.6 -0.3 9.0 0.3
    via {via2 via3} 9.3 0 0.4
    rect metal4 -2.8 9.3 -2.0 11.8
    rect metal3 -2.7 9.3 -2.1 9.9
    via {via1 via2 via3} -2.4 9.6 0.4
    rect metal4 2.8 -9.3 2.0 -11.8
    rect metal3 2.7 -9.3 2.1 -9.9
    via {via1 via2 via3} 2.4 -9.6 0.4

    # bottom plates to the pin runs: rf_n above the stage, rf_p below
    rect metal3 -5.45 17.0 36.0 17.8
    rect metal3 -36.0 -17.8 5.45 -17.0
}

set stage_y 19
stage 1
set stage_y -19
stage 2
set stage_y 0

# rf_p and rf_n spines; vss above stage 1, mid between the stages, vstore below stage 2
rect metal3 -36.0 -36.8 -34.8 36.8
rect metal3 34.8 -36.8 36.0 36.8
rect metal2 -0.2 [expr {19 + $yn - 1.15}] 0.2 39.2
rect metal2 -0.2 [expr {-19 + $yp - 1.15}] 0.2 -39.2
rect metal2 -0.2 [expr {-19 + $yn - 1.15}] 0.2 [expr {19 + $yp - 0.85}]

# substrate tap on vss
rect psubdiff -0.6 38.0 0.6 39.0
rect psc -0.45 38.35 0.45 38.65
rect locali -0.55 38.3 0.55 38.7
rect metal1 -0.5 38.3 0.5 38.7
rect viali -0.3 38.35 -0.1 38.65
via {via1} 0 38.5

# ports
set pins {rf_p metal3 -35.4 0 rf_n metal3 35.4 0 vstore metal2 0 -39.0 vss metal2 0 39.0}
set number 1
foreach {name layer x y} $pins {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make $number
    incr number
}

# Magic's own DRC on the finished cell
select top cell
drc style drc(full)
drc on
drc check
drc catchup
set errors [drc list count total]
puts "rectifier: $errors DRC errors"
if {$errors > 0} {
    foreach {why boxes} [drc listall why] {
        puts "  $why: [llength $boxes] at [lrange $boxes 0 2]"
    }
}

file mkdir build/layout
gds write build/layout/rectifier.gds
if {$errors > 0} {
    exit 1
}
quit -noprompt
