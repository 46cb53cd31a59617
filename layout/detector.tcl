# Detector layout: the power-good detector, drawn with the kit's device generators

snap internal
cellname create detector
load detector
cellname delete (UNNAMED)
drc off

# geometry helpers, in um
proc um {value} {
    return [expr {round($value * 200)}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

# Every wire is kept with its net, so that the script can refuse a short before LVS sees it.
set wires {}
array set spacing {metal1 0.14 metal2 0.14 metal3 0.3 metal4 0.3}

proc wire {layer net x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    lappend ::wires [list $layer $net [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]]
}

proc shorts {} {
    set found 0
    set count [llength $::wires]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $::wires $i] layer net x0 y0 x1 y1
        set gap $::spacing($layer)
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $::wires $j] other name u0 v0 u1 v1
            if {$other ne $layer || $name eq $net} {
                continue
            }
            if {$u0 < $x1 + $gap && $x0 < $u1 + $gap && $v0 < $y1 + $gap && $y0 < $v1 + $gap} {
                puts "short: $layer $net ($x0 $y0 $x1 $y1) against $name ($u0 $v0 $u1 $v1)"
                incr found
            }
        }
    }
    return $found
}

# Vias with their metal pads: each metal must run past a via on at least one side
array set margin {via1 {metal1 0.03 metal2 0.03} via2 {metal2 0.07 metal3 0.07} via3 {metal3 0.07 metal4 0.07}}
array set cut {via1 0.26 via2 0.4 via3 0.4}
proc via {layers net x y} {
    foreach layer $layers {
        set half [expr {$::cut($layer) / 2.0}]
        foreach {metal extra} $::margin($layer) {
            set reach [expr {$half + $extra}]
            wire $metal $net [expr {$x - $reach}] [expr {$y - $reach}] [expr {$x + $reach}] [expr {$y + $reach}]
        }
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# Devices
# A MOS device is placed with its guard ring centred at (x, y), the gate contact on top and
# the source and drain ends below, and flip turns it upside down (or mirrors it, if sideways).
# Only the top gate contact is drawn, so gate wires can leave downwards between the source
# and drain strips.
proc place {name model x y flip args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$args
    select cell $name
    switch -- $flip {
        1 {upsidedown}
        sideways {sideways}
    }
    lassign [box values] x0 y0 x1 y1
    move to [expr {[um $x] - ($x1 - $x0) / 2}] [expr {[um $y] - ($y1 - $y0) / 2}]
    select clear
}

# v for the natives and the thick-oxide NMOS, whose rings are wider
proc kind {model} {
    if {[string match *03v3_nvt $model] || [string match *g5v0d10v5 $model]} {
        return v
    }
    return [string index $model 0]
}

proc mos {name model x y flip args} {
    set size [dict merge {nf 1} $args]
    place $name $model $x $y $flip {*}$size topc 1 botc 0
    set ::device($name) [dict merge [dict filter $size key w l nf] [dict create kind [kind $model] x $x y $y flip $flip]]
}

# A row of devices, with x the first centre. Neighbours of equal width and model share a guard
# ring strip. Rings of unequal height must not overlap in Magic, so those are set 0.3 um apart.
# Natives and thick-oxide devices never share a strip: two natives side by side break the native
# implant's spacing (hvntm.2), and their wider taps need 0.8 um (diff/tap.3).
proc row {x y flip devices} {
    set previous 0
    set last {}
    foreach entry $devices {
        lassign $entry name model w l
        set ring [expr {[kind $model] eq "v" ? 0.755 : 0.655}]
        set half [expr {($l + 0.29) / 2.0 + $ring}]
        if {$previous > 0} {
            if {[kind $model] eq "v"} {
                set gap 0.8
            } else {
                set gap [expr {[list $w $model] eq $last ? -0.17 : 0.3}]
            }
            set x [expr {$x + $previous + $half + $gap}]
        }
        mos $name $model $x $y $flip w $w l $l {*}[lrange $entry 4 end]
        set previous $half
        set last [list $w $model]
    }
}

# Pin positions of a single-finger device: l and r are the strip ends on the wiring side,
# g the middle of the gate contact, t the left guard ring strip (drawn with viagl).
# Strip pins sit 0.1 um outside the strip's centre. At L = 0.5 a gate wire between the strips
# then keeps metal1 spacing from a strip's via pad, and a strip's wire from the gate's pad.
proc pin {spec} {
    if {[llength $spec] == 2} {
        return $spec
    }
    lassign [split $spec .] name terminal
    dict with ::device($name) {}
    switch $kind {
        n {lassign {0.155 0.16 0.715 0.57} offset gap ring inset}
        p {lassign {0.18 0.205 0.74 0.57} offset gap ring inset}
        v {lassign {0.155 0.16 0.895 0.67} offset gap ring inset}
    }
    set pitch [expr {$l + 0.29}]
    set side [expr {$flip ? -1 : 1}]
    set end [expr {$y - $side * ($w / 2.0 + $offset - 0.1)}]
    switch $terminal {
        l {list [expr {$x - $pitch / 2.0 - 0.1}] $end}
        r {list [expr {$x + $pitch / 2.0 + 0.1}] $end}
        g {list $x [expr {$y + $side * ($w / 2.0 - $offset + $gap + 0.115)}]}
        t {list [expr {$x - $pitch / 2.0 - $inset}] [expr {$y - $side * ($w / 2.0 + $ring - 0.2)}]}
    }
}

# Gate contact tied to the strip on one side (diode connection, or a dummy when both)
proc jumper {name side} {
    dict with ::device($name) {}
    set offset [expr {$kind eq "p" ? 0.18 : 0.155}]
    set gap [expr {$kind eq "p" ? 0.205 : 0.16}]
    set top [expr {$w / 2.0 - $offset}]
    set inner [expr {$l / 2.0 - 0.3}]
    set outer [expr {$l / 2.0 + 0.26}]
    set sign [expr {$side eq "l" ? -1 : 1}]
    set flipped [expr {$flip ? -1 : 1}]
    rect metal1 [expr {$x + $sign * $inner}] [expr {$y + $flipped * ($top - 0.15)}] \
        [expr {$x + $sign * $outer}] [expr {$y + $flipped * ($top + $gap + 0.23)}]
}

proc dummy {name} {
    jumper $name l
    jumper $name r
}

# A metal2 track at height y, with a metal1 stub and via1 from every pin, a via2 at every
# metal3 spine listed in landings, and plain metal2 reach to every x in extra
proc track {net y pins {landings {}} {extra {}}} {
    set xs [concat $landings $extra]
    foreach spec $pins {
        lassign [pin $spec] x start
        if {$start != $y} {
            wire metal1 $net [expr {$x - 0.115}] $start [expr {$x + 0.115}] $y
        }
        via via1 $net $x $y
        lappend xs $x
    }
    foreach x $landings {
        via via2 $net $x $y
    }
    wire metal2 $net [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {$y - 0.16}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [expr {$y + 0.16}]
}

proc spine {net x y0 y1 {width 0.3}} {
    wire metal3 $net [expr {$x - $width / 2}] $y0 [expr {$x + $width / 2}] $y1
}

# p-tap ring in the substrate, li only, so every metal can cross it
proc guard {x0 y0 x1 y1} {
    foreach {layer inset} {psubdiff 0 locali 0.085 psc 0.165} {
        set width [expr {0.5 - 2 * $inset}]
        rect $layer [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y0 + $inset + $width}]
        rect $layer [expr {$x0 + $inset}] [expr {$y1 - $inset - $width}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
        rect $layer [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x0 + $inset + $width}] [expr {$y1 - $inset}]
        rect $layer [expr {$x1 - $inset - $width}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    }
}

set nlvt nfet_01v8_lvt
set nstd nfet_01v8
set plvt pfet_01v8_lvt
set pstd pfet_01v8
set native nfet_03v3_nvt
set thick nfet_g5v0d10v5

# supply spines on the left edge, and vss down the right side of the reference
set vss_x 1.0
set vstore_x 2.4
set band_vss 68.0
spine vss $vss_x -4.5 17.57 0.8
spine vstore $vstore_x 7.73 21.17 0.8

# Divider
# MD1..MD7 in one row between dummies, each in its own n-well with the well tied to its source.
# Every element's source strip, its well tie and the next element's drain strip are one metal1
# bar at the bottom, and each node leaves from the middle of its gap.
set pitch 4.6
set divider_x 6.8
set bar -9.6
set divider {dummy_left MD1 MD2 MD3 MD4 MD5 MD6 MD7 dummy_right}
set gaps {vss div1 div2 div3 vtap div5 vqual vstore}
set index 0
foreach name $divider {
    mos $name $plvt [expr {$divider_x + $index * $pitch}] 0 0 w 20 l 1 viagr 100
    incr index
}
for {set index 0} {$index < 8} {incr index} {
    set x [expr {$divider_x + $index * $pitch}]
    wire metal1 [lindex $gaps $index] [expr {$x + 0.53}] [expr {$bar - 0.16}] [expr {$x + $pitch - 0.53}] [expr {$bar + 0.16}]
    jumper [lindex $divider [expr {$index + 1}]] l
}
dummy dummy_left
dummy dummy_right
set x [expr {$divider_x + 8 * $pitch}]
wire metal1 vstore [expr {$x + 0.53}] [expr {$bar - 0.16}] [expr {$x + 1.33}] [expr {$bar + 0.16}]
track vss -4 {dummy_left.l} [list $vss_x]
foreach index {1 2 3 4 5 6} {
    set drop($index) [expr {$divider_x + $index * $pitch + $pitch / 2}]
    via {via1 via2} [lindex $gaps $index] $drop($index) $bar
}

# Comparator and logic, NMOS row
# The pair is MP1 MP2 MP2 MP1 (W = 1 fingers) between dummies, right above the reference, with
# the Schmitt trigger's input devices between the two halves of MP2, so that comp stays a few
# micrometres long. This row is upside down: its strips end in the channel above, its gates
# face the vref and vin tracks below. The tail boost's MT2 and MBD follow MT at the right end.
set yn 14.5
row 26.63 $yn 1 [list \
    [list MQIN $nlvt 0.42 0.5 viagl 100] [list MO2N $nlvt 1.5 0.5] \
    [list MO1N $nlvt 1.5 0.5] [list MI1N $nlvt 0.42 0.5] [list MSNF $nlvt 0.42 2]]
row 45.0 $yn 1 [list \
    [list nd1 $nlvt 1 3] [list MP1a $nlvt 1 3] [list MP2a $nlvt 1 3 viasrc +10] \
    [list MSN2 $nlvt 0.42 0.5] [list MSN1 $nlvt 0.42 0.5] [list MP2b $nlvt 1 3 viadrn +10] \
    [list MP1b $nlvt 1 3] [list nd2 $nlvt 1 3] [list MT $nlvt 0.42 6] [list MT2 $nlvt 0.42 2] \
    [list MBD $nlvt 0.42 0.5]]
dummy nd1
dummy nd2
jumper MBD l

# Comparator and logic, PMOS row
# The load mirror is ML1 ML2 ML2 ML1 (W = 2 fingers) between dummies, above the pair, with the
# Schmitt trigger's PMOS inputs and MQR between the halves of ML2. All share one n-well on
# vstore with the logic, whose devices sit right above their NMOS partners, and with the
# qualifier's gate switches MQF and MQT. The tap switches MTF and MTR sit in a well of their own
# at the left end, above the divider nodes that they select.
set yp 23.7
row 16.0 $yp 0 [list [list MTF $plvt 1 0.35 viagl 100] [list MTR $plvt 1 0.35]]
row 26.63 $yp 0 [list \
    [list MQIP $plvt 0.42 0.5 viagl 100] [list MO2P $pstd 0.42 0.5] \
    [list MO1P $pstd 0.42 0.5] [list MI1P $plvt 0.42 0.5] [list MSPF $plvt 0.42 2] \
    [list MQF $pstd 0.42 0.5] [list MQT $pstd 0.42 0.5] [list pd1 $plvt 2 2] \
    [list ML1a $plvt 2 2] [list ML2a $plvt 2 2 viasrc +10] [list MSP2 $plvt 0.42 0.5] \
    [list MSP1 $plvt 0.42 0.5] [list MQR $pstd 0.42 0.5] [list ML2b $plvt 2 2 viadrn +10] \
    [list ML1b $plvt 2 2] [list pd2 $plvt 2 2]]
dummy pd1
dummy pd2
jumper ML1a r
jumper ML1b l

# A pin's x at height y, for a track that meets a riser
proc at {spec y} {
    return [list [lindex [pin $spec] 0] $y]
}

# A metal1 riser from a pin straight to a pin of the other row, or to height to
proc riser {net from to} {
    lassign [pin $from] x y0
    set y1 [expr {[string is double $to] ? $to : [lindex [pin $to] 1]}]
    wire metal1 $net [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y1
}

# A stub onto a strip whose metal1 covers only its wiring end (a via coverage of +10)
proc onto {net spec} {
    lassign [pin $spec] x y
    set centre [dict get $::device([lindex [split $spec .] 0]) y]
    riser $net $spec [expr {$y + ($centre > $y ? 0.25 : -0.25)}]
}

# A metal1 bar across the ring between the strip ends of two neighbours
proc bridge {net left right} {
    lassign [pin $left] x0 y
    lassign [pin $right] x1
    set side [expr {$y > [dict get $::device([lindex [split $left .] 0]) y] ? 1 : -1}]
    wire metal1 $net [expr {$x0 - 0.115}] [expr {$y + $side * 0.1}] [expr {$x1 + 0.115}] [expr {$y - $side * 0.2}]
}

# logic: inverter pairs joined straight across the channel
foreach {net n p} {qb MQIN.g MQIP.g qgood MQIN.r MQIP.r pg MO2N.l MO2P.l \
        qb MO2N.g MO2P.g bad MO1N.g MO1P.g bad MI1N.l MI1P.l sch MI1N.g MI1P.g sch MSNF.g MSPF.g} {
    riser $net $n $p
}
bridge vss MO2N.r MO1N.l
bridge nor MO2P.r MO1P.l
bridge schn MSN2.r MSN1.l
bridge schp MSP2.r MSP1.l
bridge sboost MT2.r MBD.l

# channel, NMOS side
# comp runs on the tracks next to the rows, with no other track beside it. Its strips in MP2 and
# ML2 carry metal1 only at their channel ends, which takes about 0.4 fF off it.
foreach spec {MP2a.r MP2b.l ML2a.r ML2b.l} {
    onto comp $spec
}
track comp 16.1 {MP2a.r MSN2.g MSN1.g MP2b.l} {58.3}
track bad 16.1 [list [at MO1N.g 16.1] [at MI1N.l 16.1]]
track pg 16.7 [list [at MO2N.l 16.7] MO1N.r]
track vstore 16.7 {MSNF.l} {34.0}
track vss 17.3 {MQIN.t MQIN.l MO2N.r MI1N.r nd1.l MSN1.r nd2.r MT.r MBD.r} \
    [list $vss_x 35.6 $band_vss]
track schn 17.9 {MSNF.r MSN2.r}
track sch 18.5 [list [at MI1N.g 18.5] [at MSNF.g 18.5] MSN2.l [at MSP2.l 18.5]]
riser sch MSP2.l 18.5
track tail 19.1 {MP1a.l MP2a.l MP2b.r MP1b.r MT.l MT2.l}
track mirror 19.7 [list MP1a.r MP1b.l [at ML1a.r 19.7]]
riser mirror ML1a.r 19.7

# channel, PMOS side
track schp 20.3 {MSPF.r MSP2.r}
track vstore 20.9 {MTF.t MQIP.t MQIP.l MO1P.r MI1P.r MQF.l pd1.l ML1a.l ML2a.l MSP1.r MQR.l \
    ML2b.r ML1b.r pd2.r} [list $vstore_x 34.0]
track vqual 21.5 {MQT.r} {36.7}
track vss 22.1 {MSPF.l} {35.6}
track comp 22.1 {ML2a.r MSP2.g MSP1.g MQR.r ML2b.l} {58.3}
foreach {net x y0 y1} {comp 58.3 16.1 22.1 vstore 34.0 16.7 20.9 vss 35.6 17.3 22.1} {
    spine $net $x [expr {$y0 - 0.27}] [expr {$y1 + 0.27}]
}

# above the PMOS row: the mirror's gates, qgood to MQR, and bad and sch to the switches
set y [expr {$yp + 1.6}]
track mirror $y {ML1a.g ML2a.g ML2b.g ML1b.g}
track bad $y {MTF.g MO1P.g MQF.g}
set y [expr {$yp + 2.2}]
track qgood $y [list MQR.g [at MQIP.r $y]]
riser qgood MQIP.r $y
track sch [expr {$yp + 2.8}] {MTR.g MI1P.g MQT.g}

# Tap and qualifier switches
# vtap and div5 come up from the divider to MTR and MTF under the left end of the PMOS row, and
# vin goes back down beside them and along the tracks under the NMOS row to the pair. qin leaves
# between MQF and MQT and goes down to MQN.
bridge vin MTF.r MTR.l
set vin_x 20.5
track vin 22.7 {MTF.r MTR.l} [list $vin_x]
spine vin $vin_x 11.33 22.97
track vtap 22.1 {MTR.r} [list $drop(4)]
track div5 21.5 {MTF.l} [list $drop(5)]
bridge qin MQF.r MQT.l
set qin_x [expr {([lindex [pin MQF.r] 0] + [lindex [pin MQT.l] 0]) / 2}]
track qin 22.1 {MQF.r MQT.l} [list $qin_x]
spine qin $qin_x -2.27 22.37

# Reference
# MN1 and MN2 beside the diode MD, gates joined along the top, with the kick devices MK and MKR,
# all inside one p-tap guard ring right under the pair. vref runs on one track between the ring
# and the pair, and MT takes it at the near end of its long gate contact, which MT2's gate
# continues in metal1. The vref strips of MN2 and MD carry metal1 only at their gate ends, where
# the jumpers meet them, which takes about 0.7 fF off vref.
set yr 6.5
row 50.5 $yr 0 [list [list MN1 $native 6 0.9] [list MN2 $native 6 0.9 viasrc -10] \
    [list MD $thick 6 0.5 viadrn -10]]
row 62.0 [expr {$yr + 2.0}] 1 [list [list MK $nlvt 0.42 0.5] [list MKR $nstd 0.42 0.5 viagr 100]]
jumper MN2 r
jumper MD l
jumper MK r
jumper MKR r
lassign [pin MN1.g] x0 y
lassign [pin MD.g] x1
wire metal1 vref [expr {$x0 - 0.43}] [expr {$y - 0.115}] [expr {$x1 + 0.23}] [expr {$y + 0.115}]
lassign [pin MT.g] x y
track vref 12.0 [list MN2.g MK.l MP1a.g MP1b.g [list [expr {$x - 2.5}] $y]]
lassign [pin MT2.g] x1
wire metal1 vref $x [expr {$y - 0.115}] $x1 [expr {$y + 0.115}]

# vstore across the divider
track vstore 8 [list [at dummy_right.l 8] MN1.l] [list $vstore_x]

# vnat and kick across the rings
bridge vnat MN1.r MN2.l
bridge kick MK.r MKR.l
set kick_x 63.2
via {via1 via2} kick $kick_x 8.73

# guard ring, tied to vss where MD's source wire crosses it
guard 48.0 1.45 66.6 11.55
rect viali 66.265 3.415 66.435 3.585

# Qualifier
# MQP1..MQP4 in series from vstore to qb along the bottom, gates joined along the top, and MQN
# from qb to vss.
set yq -5.0
row 52.0 $yq 0 [list [list MQP1 $native 0.42 0.9] [list MQP2 $native 0.42 0.9] [list MQP3 $native 0.42 0.9] \
    [list MQP4 $native 0.42 0.9] [list MQN $thick 0.7 1 viagr 100]]
jumper MQP4 r
lassign [pin MQP1.g] x0 y
lassign [pin MQP4.g] x1
wire metal1 qb [expr {$x0 - 0.43}] [expr {$y - 0.115}] [expr {$x1 + 0.43}] [expr {$y + 0.115}]
foreach {net left right} {qnat1 MQP1.r MQP2.l qnat2 MQP2.r MQP3.l qnat3 MQP3.r MQP4.l qb MQP4.r MQN.l} {
    bridge $net $left $right
}

# MD's, MKR's and MQN's sources to vss on the right
foreach {spec y} {MD.r 3.5 MKR.r 8.73 MQN.r -5.25} {
    wire metal1 vss [expr {[lindex [pin $spec] 0] - 0.115}] [expr {$y - 0.13}] $band_vss [expr {$y + 0.13}]
    via {via1 via2} vss $band_vss $y
}
spine vss $band_vss -5.52 17.57

track vstore -5.5 [list [at dummy_right.r -5.5] MQP1.l]
track qin -2.0 {MQN.g} [list $qin_x]

# qb to the logic, under the NMOS row
set x 46.6
track qb [lindex [pin MQP1.g] 1] {MQP1.g} [list $x]
spine qb $x -4.94 12.87
track qb 12.6 {MQIN.g MO2N.g} [list $x]

# vin to the pair, under the NMOS row
track vin 11.6 {} [list $vin_x 47.5]
spine vin 47.5 11.33 12.87
track vin 12.6 {MP2a.g MP2b.g} {47.5}

# Divider capacitors
# CD1..CD7 form a ladder of four columns below the divider, CD(2k-1) in the lower row and CD(2k)
# above it, with the upper place of the last column left empty. Every divider node then has a
# plate on the upper row, and the lower row is joined in metal4 across the row gap. The
# generator's via3 strip is mirrored to the left, so that in each column the upper strip drops
# onto the lower top plate, and each upper top plate drops onto the lower strip of the next
# column. These two links cross the 1.6 um row gap at two heights, kept 0.4 um apart and from
# the plates (wide metal4 spacing).
set mim cap_mim_m3_1
set cap_left 1.9
set cap_pitch 25.06
set cap_upper -29.4
set cap_lower -53.0
set cap_top [expr {$cap_upper + 11.0}]
set row_top [expr {$cap_upper - 11.0}]
set row_bottom [expr {$cap_lower + 11.0}]

# n-tap with metal1 on top, for the wells under the capacitors
proc ntap {x y} {
    rect nsubdiff [expr {$x - 0.6}] [expr {$y - 0.5}] [expr {$x + 0.6}] [expr {$y + 0.5}]
    rect nsc [expr {$x - 0.45}] [expr {$y - 0.15}] [expr {$x + 0.45}] [expr {$y + 0.15}]
    rect locali [expr {$x - 0.55}] [expr {$y - 0.2}] [expr {$x + 0.55}] [expr {$y + 0.2}]
    rect viali [expr {$x - 0.3}] [expr {$y - 0.15}] [expr {$x - 0.1}] [expr {$y + 0.15}]
    wire metal1 vstore [expr {$x - 0.5}] [expr {$y - 0.2}] [expr {$x + 0.5}] [expr {$y + 0.2}]
}

proc column {index} {
    return [expr {$::cap_left + $index * $::cap_pitch}]
}

for {set index 0} {$index < 4} {incr index} {
    set left [column $index]
    set x [expr {$left + 11.93}]
    set below [expr {2 * $index + 1}]
    place CD$below $mim $x $cap_lower sideways w 22 l 22 bconnect 0
    if {$index < 3} {
        place CD[expr {$below + 1}] $mim $x $cap_upper sideways w 22 l 22 bconnect 0
        set net [lindex $gaps $below]
        wire metal4 $net [expr {$left + 0.02}] [expr {$row_bottom + 0.905}] [expr {$left + 0.5}] [expr {$row_top - 0.04}]
        wire metal4 $net [expr {$left + 0.02}] [expr {$row_bottom + 0.905}] [expr {$left + 2.5}] [expr {$row_bottom + 1.205}]
        wire metal4 $net [expr {$left + 2.0}] [expr {$row_bottom - 0.4}] [expr {$left + 2.5}] [expr {$row_bottom + 1.205}]
    }
    if {$index > 0} {
        set net [lindex $gaps [expr {$below - 1}]]
        wire metal4 $net [expr {$left - 2.2}] [expr {$row_bottom + 0.205}] [expr {$left - 1.7}] [expr {$row_top + 0.3}]
        wire metal4 $net [expr {$left - 2.2}] [expr {$row_bottom + 0.205}] [expr {$left + 0.5}] [expr {$row_bottom + 0.505}]
        wire metal4 $net [expr {$left + 0.02}] $row_bottom [expr {$left + 0.5}] [expr {$row_bottom + 0.505}]
    }
}

# A node reaches the upper row in metal3 from (x0, y0), across at y1 if x1 is elsewhere. It lands
# on the edge of a bottom plate, or on a via3 pad 1.38 um clear of the MIM and then on the top
# plate in metal4.
proc tap {net plate x0 y0 {x1 {}} {y1 {}}} {
    set top $::cap_top
    if {$plate eq "top"} {
        set end [expr {$top + 1.65}]
    } else {
        set end [expr {$top + 0.1}]
    }
    if {$x1 eq ""} {
        spine $net $x0 $y0 $end
    } else {
        if {$y1 != $y0} {
            spine $net $x0 $y0 $y1
        }
        wire metal3 $net [expr {min($x0, $x1) - 0.15}] [expr {$y1 - 0.15}] [expr {max($x0, $x1) + 0.15}] [expr {$y1 + 0.15}]
        spine $net $x1 $y1 $end
        set x0 $x1
    }
    if {$plate eq "top"} {
        via via3 $net $x0 $end
        wire metal4 $net [expr {$x0 - 0.27}] [expr {$top - 0.3}] [expr {$x0 + 0.27}] $end
    }
}

# The nodes that jog right cross each other's paths as a staircase: the further right a node
# leaves the divider, the higher it turns.
tap div1 bottom $drop(1) $bar
tap div2 top $drop(2) $bar
tap div3 bottom $drop(3) $bar [expr {[column 1] + 0.74}] -15.6
tap vtap top $drop(4) $bar [expr {[column 1] + 4.34}] -14.8
tap div5 bottom $drop(5) $bar [expr {[column 2] + 0.3}] -14.0
tap vqual top $drop(6) $bar [expr {[column 2] + 4.0}] -13.2
spine vtap $drop(4) $bar 22.37
spine div5 $drop(5) $bar 21.77
spine vqual $drop(6) $bar 21.77

# CQ and CK in the band, below the qualifier and right of it
# Their strips stay on the right, and vstore reaches their top plates in metal4 from below,
# on its way to CD7's top plate. An n-well on vstore under both takes their bottom plates'
# capacitance off vss, since it would hold qb down and shrink the kick.
set cq_x 53.8
set ck_x 76.3
place CQ $mim $cq_x -9.1 0 w 5 l 5 bconnect 0
place CK $mim $ck_x -7.2 0 w 10 l 10 bconnect 0
rect nwell 50.0 -14.0 83.0 -7.9
rect nwell 69.7 -14.0 83.0 -1.4
set y -13.2
ntap 64.0 $y
via {via1 via2 via3} vstore 64.0 $y

# qb onto CQ's bottom plate, kick onto CK's
set x 51.0
via via2 qb $x [lindex [pin MQP1.g] 1]
spine qb $x [expr {[lindex [pin MQP1.g] 1] - 0.27}] -6.5
track kick -0.5 {} [list $kick_x $ck_x]
spine kick $kick_x -0.77 8.73
spine kick $ck_x -2.1 -0.23

# vstore in metal4 from the qualifier's track, under CQ and CK, down to CD7
set vstore_drop [expr {[column 3] + 12.9}]
set x 48.0
via {via2 via3} vstore $x -5.5
foreach {x0 y0 x1 y1} [list $x -5.5 $x $y $x $y $vstore_drop $y $cq_x $y $cq_x -10.0 $ck_x $y $ck_x -10.0 \
        $vstore_drop $y $vstore_drop [expr {$row_bottom - 0.4}]] {
    wire metal4 vstore [expr {min($x0, $x1) - 0.25}] [expr {min($y0, $y1) - 0.25}] [expr {max($x0, $x1) + 0.25}] [expr {max($y0, $y1) + 0.25}]
}

# CB right of CK, over the same well
# Its top plate sits on the vstore drop, and its bottom plate lies straight under MBD, whose gate
# takes sboost down to it, so that sboost stays a few micrometres long.
set cb_side 20.0
set cb_x 95.8
set cb_y -1.0
place CB $mim $cb_x $cb_y 0 w $cb_side l $cb_side bconnect 0
set half [expr {$cb_side / 2}]
rect nwell [expr {$cb_x - $half - 2.8}] -14.0 [expr {$cb_x + $half + 1.5}] [expr {$cb_y + $half + 0.8}]
wire metal4 vstore [expr {$vstore_drop - 0.25}] $y [expr {$vstore_drop + 0.25}] [expr {$cb_y - $half + 0.3}]
set x [lindex [pin MBD.g] 0]
track sboost 12.0 {MBD.g} [list $x]
spine sboost $x [expr {$cb_y + $half + 0.1}] 12.27

# n-well under the ladder, tapped to vstore
# Every bottom plate has about 10 fF to whatever lies beneath it. Over bare substrate this adds
# to each divider node's shunt to vss, which raised the first cut's rising threshold at ss_cold
# by about 0.1 V. Over the well, the plates load vstore instead.
rect nwell [expr {$cap_left - 0.4}] [expr {$cap_lower - 11.6}] [expr {[column 3] + 24.26}] [expr {$cap_top + 0.9}]
set x $vstore_drop
set y [expr {$cap_top + 0.2}]
ntap $x $y
wire metal1 vstore [expr {$x - 0.15}] $y [expr {$x + 0.15}] -15.5
via {via1 via2 via3} vstore $x -15.5

# vss spine down to CD1
spine vss $vss_x [expr {$cap_lower - 1.0}] -4.5 0.8
wire metal3 vss [expr {$vss_x - 0.4}] [expr {$cap_lower - 1.0}] [expr {$cap_left + 0.3}] [expr {$cap_lower + 1.0}]

# ports
set pins [list vstore metal3 $vstore_x 10.0 pg metal2 30.0 16.7 vss metal3 $vss_x 10.0]
set number 1
foreach {name layer x y} $pins {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make $number
    incr number
}

set short_count [shorts]

# Magic's own DRC on the finished cell
select top cell
drc style drc(full)
drc on
drc check
drc catchup
set errors [drc list count total]
puts "detector: $errors DRC errors"
if {$errors > 0} {
    foreach {why boxes} [drc listall why] {
        puts "  $why: [llength $boxes]"
        foreach area $boxes {
            puts "    [lmap value $area {expr {$value / 200.0}}] um"
        }
    }
}

file mkdir build/layout
gds write build/layout/detector.gds
if {$errors > 0 || $short_count > 0} {
    exit 1
}
quit -noprompt
