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

proc mos {name model x y flip args} {
    set size [dict merge {nf 1} $args]
    place $name $model $x $y $flip {*}$size topc 1 botc 0
    set kind [string index $model 0]
    set ::device($name) [dict merge [dict filter $size key w l nf] [dict create kind $kind x $x y $y flip $flip]]
}

# A row of devices, with x the first centre. Neighbours of equal width share a guard ring strip.
# Rings of unequal height must not overlap in Magic, so those are set 0.3 um apart.
proc row {x y flip devices} {
    set previous 0
    set height 0
    foreach entry $devices {
        lassign $entry name model w l
        set half [expr {($l + 0.29) / 2.0 + 0.655}]
        if {$previous > 0} {
            set gap [expr {$w == $height ? -0.17 : 0.3}]
            set x [expr {$x + $previous + $half + $gap}]
        }
        mos $name $model $x $y $flip w $w l $l {*}[lrange $entry 4 end]
        set previous $half
        set height $w
    }
}

# Pin positions of a single-finger device: l and r are the strip ends on the wiring side,
# g the middle of the gate contact, t the left guard ring strip (drawn with viagl).
proc pin {spec} {
    if {[llength $spec] == 2} {
        return $spec
    }
    lassign [split $spec .] name terminal
    dict with ::device($name) {}
    if {$kind eq "n"} {
        set offset 0.155
        set gap 0.16
        set ring 0.715
    } else {
        set offset 0.18
        set gap 0.205
        set ring 0.74
    }
    set pitch [expr {$l + 0.29}]
    set side [expr {$flip ? -1 : 1}]
    switch $terminal {
        l {list [expr {$x - $pitch / 2.0}] [expr {$y - $side * ($w / 2.0 + $offset - 0.1)}]}
        r {list [expr {$x + $pitch / 2.0}] [expr {$y - $side * ($w / 2.0 + $offset - 0.1)}]}
        g {list $x [expr {$y + $side * ($w / 2.0 - $offset + $gap + 0.115)}]}
        t {list [expr {$x - $pitch / 2.0 - 0.57}] [expr {$y - $side * ($w / 2.0 + $ring - 0.2)}]}
    }
}

# Gate contact tied to the strip on one side (diode connection, or a dummy when both)
proc jumper {name side} {
    dict with ::device($name) {}
    set offset [expr {$kind eq "n" ? 0.155 : 0.18}]
    set gap [expr {$kind eq "n" ? 0.16 : 0.205}]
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

# supply spines on the left edge
set vss_x 1.0
set vstore_x 2.4
spine vss $vss_x -4.5 56.8 0.8
spine vstore $vstore_x -0.5 67.1 0.8

# Divider
# MD1..MD8 as two 20 um fingers each, every one in its own n-well tied to its source, with a
# dummy at each end. Sources are strapped in metal2 at +4, drains at -4, and each source strap
# drops to the next element's drain strap in the gap between the wells.
# Each well puts about 11 fF from its node to vss. The 1 pF capacitors CD1..CD8 across the
# elements make this small, so the division holds on slow ramps at ss_cold.
set pitch 5.6
set divider_x 8.125
set divider {dummy_left MD1 MD2 MD3 MD4 MD5 MD6 MD7 MD8 dummy_right}
set gaps {vss div1 div2 div3 vqual vtap div6 div7 vstore}
set index 0
foreach name $divider {
    set x [expr {$divider_x + $index * $pitch}]
    mos $name $plvt $x 0 0 w 20 l 1 nf 2 viagr 100
    # gate contacts joined and tied to the middle (drain) strip
    rect metal1 [expr {$x - 1.125}] 10.025 [expr {$x + 1.125}] 10.255
    rect metal1 [expr {$x - 0.115}] 9.7 [expr {$x + 0.115}] 10.1
    incr index
}

# dummies: every strip, the gate and the well on vstore
foreach name {dummy_left dummy_right} {
    set x [dict get $device($name) x]
    foreach offset {-1.29 0 1.29 1.86} {
        via via1 vstore [expr {$x + $offset}] 4
    }
}
set x [dict get $device(dummy_left) x]
wire metal2 vstore $vstore_x 3.85 [expr {$x + 2.02}] 4.15
via via2 vstore $vstore_x 4

set index 1
foreach net $gaps {
    set x [expr {$divider_x + $index * $pitch}]
    set left [expr {$x - $pitch}]
    if {$index < 9} {
        # drain strap of this element, reaching left into its gap
        via via1 $net $x -4
        set reach [expr {$index == 1 ? $vss_x : $left + 2.65}]
        wire metal2 $net $reach -4.15 [expr {$x + 0.16}] -3.85
    }
    if {$index > 1} {
        # source strap and well tie of the element on the left, down to the gap
        foreach offset {-1.29 1.29 1.86} {
            via via1 $net [expr {$left + $offset}] 4
        }
        wire metal2 $net [expr {$left - 1.45}] 3.85 [expr {$left + 2.95}] 4.15
        wire metal2 $net [expr {$left + 2.65}] -4.15 [expr {$left + 2.95}] 4.15
    }
    incr index
}
via via1 vss $vss_x -4
via via2 vss $vss_x -4
foreach {net gap} {vqual 4 vtap 5} {
    via via2 $net [expr {$divider_x + $gap * $pitch + 2.8}] 0
}
set x [dict get $device(dummy_right) x]
wire metal2 vstore [expr {$x - 2.95}] 3.85 [expr {$x + 2.02}] 4.15
set top_gap [expr {$x - 2.8}]
via via2 vstore $top_gap 0
spine vstore $top_gap -0.27 21.27

# MH shorts the top element while pg is high
# The slot around MH is clear for L = 20 um, and its wires follow its length.
mos MH $plvt 73.5 -15 1 w 0.42 l 0.5 viagl 100
set x [expr {$divider_x + 9 * $pitch - 2.8}]
wire metal2 vstore [expr {$x - 0.15}] -12.65 [expr {$x + 0.15}] 4.15
track vstore -12.5 {MH.l MH.t} {} [list $x]
set x [expr {$divider_x + 8 * $pitch - 2.8}]
wire metal2 div7 [expr {$x - 0.15}] -13.25 [expr {$x + 0.15}] 4.15
track div7 -13.1 {MH.r} {} [list $x]
track pgb -16.5 {MH.g} {85.5}

# Comparator and logic, NMOS row
# The pair is MP1 MP2 MP2 MP1 (W = 1 fingers) between dummies. This row is upside down, so
# all its wires leave upwards into the channel shared with the PMOS row.
set yn 14.5
row 20.0 $yn 1 [list \
    [list nd1 $nstd 1 2 viagl 100] [list MP1a $nstd 1 2] [list MP2a $nstd 1 2] \
    [list MP2b $nstd 1 2] [list MP1b $nstd 1 2] [list nd2 $nstd 1 2]]
row 62.0 $yn 1 [list \
    [list MQN $nstd 1 1 viagl 100] [list MS $nlvt 4 1] [list MSN1 $nlvt 0.42 1] [list MSN2 $nlvt 0.42 1] \
    [list MSNF $nlvt 0.42 1] [list MQR $nlvt 0.42 1] [list MO1N $nlvt 1.5 1] [list MO2N $nlvt 1.5 1] \
    [list MI1N $nlvt 0.42 1]]
dummy nd1
dummy nd2

# Comparator and logic, PMOS row
# The load mirror is ML1 ML2 ML2 ML1 (W = 0.5 fingers) between dummies, all in one n-well on vstore.
set yp 26.0
row 10.8 $yp 0 [list \
    [list pd1 $plvt 0.5 8 viagl 100] [list ML1a $plvt 0.5 8] [list ML2a $plvt 0.5 8] \
    [list ML2b $plvt 0.5 8] [list ML1b $plvt 0.5 8] [list pd2 $plvt 0.5 8] \
    [list MG $plvt 0.42 4] [list MSP1 $plvt 0.42 1] [list MSP2 $plvt 0.42 1] [list MSPF $plvt 0.42 1] \
    [list MO1P $plvt 0.42 1] [list MO2P $plvt 0.42 1] [list MI1P $plvt 0.42 1]]
dummy pd1
dummy pd2
jumper ML1a r
jumper ML1b l

# channel, NMOS side
set y 18.0
track vss $y {nd1.t nd1.l nd2.r MQN.t MQN.l MS.l MSN1.l MQR.l MO1N.l MO2N.r MI1N.l} [list $vss_x 73.9]
set y 18.6
track tail $y {MP1a.l MP2a.l MP2b.r MP1b.r} {21.0}
track vmid $y {MS.g} {40.5}
track sch $y {MSN2.r MSNF.g MO1N.g} {75.0}
track pgb $y {MI1N.r} {85.5}
set y 19.2
track vref $y {MP1a.g MP1b.g} {36.0}
track gain $y {MS.r MSN1.g MSN2.g MQR.r} {68.0}
track pg $y {MO1N.r MO2N.l MI1N.g} {80.0}
set y 19.8
track mirror $y {MP1a.r MP1b.l} {31.0}
track vqual $y {MQN.g} {33.325}
track qb $y {MQN.r MQR.g MO2N.g} {93.5}
set y 20.4
track vtap $y {MP2a.g MP2b.g} {38.925}
track schn $y {MSN1.r MSN2.l MSNF.l}
set y 21.0
track comp $y {MP2a.r MP2b.l} {32.0}
track vstore $y {MSNF.r} [list 72.0 $top_gap]

# channel, PMOS side
set y 24.0
track vstore $y {pd1.t pd1.l ML1a.l ML2a.l ML2b.r ML1b.r pd2.l MG.l MSP1.l MO1P.l MI1P.l} [list $vstore_x 72.0]
set y 23.4
track mirror $y {ML1a.r ML2a.g ML2b.g ML1b.l} {31.0}
track gain $y {MG.r MSP1.g MSP2.g} {68.0}
track sch $y {MSP2.r MSPF.g MO1P.g} {75.0}
track qb $y {MO2P.g} {93.5}
set y 22.8
track comp $y {ML2a.r ML2b.l MG.g} {32.0}
track schp $y {MSP1.r MSP2.l MSPF.l}
track nor $y {MO1P.r MO2P.l}
track pgb $y {MI1P.r} {85.5}
set y 22.2
track vss $y {MSPF.r} {73.9}
track pg $y {MO2P.r MI1P.g} {80.0}

# links between the two sides of the channel
foreach {net x y0 y1} {mirror 31.0 19.8 23.4 comp 32.0 21.0 22.8 gain 68.0 19.2 23.4 \
        vstore 72.0 21.0 24.0 vss 73.9 18.0 22.2 sch 75.0 18.6 23.4 pg 80.0 19.2 22.2} {
    spine $net $x [expr {$y0 - 0.27}] [expr {$y1 + 0.27}]
}
spine vqual 33.325 -0.27 20.07
spine vtap 38.925 -0.27 20.67
spine pgb 85.5 -16.77 23.07

# Reference
# MT MR2 MR1 MR1 MR2 MT (W = 4 fingers, common centroid) between dummies, with MK at the left
# end. This row is upside down below its channel, and the bias chain MB1..MB4 is above it.
set yr 31.5
row 12.0 $yr 1 [list \
    [list MK $nlvt 0.42 0.5 viagl 100] [list rd1 $nlvt 4 1] [list MTa $nlvt 4 1] [list MR2a $nlvt 4 1] \
    [list MR1a $nlvt 4 1] [list MR1b $nlvt 4 1] [list MR2b $nlvt 4 1] [list MTb $nlvt 4 1] [list rd2 $nlvt 4 1]]
dummy rd1
dummy rd2
jumper MK r
jumper MR2a l
jumper MR1a r
jumper MR1b l
jumper MR2b r

set yb 38.5
row 16.8 $yb 0 [list [list MB1 $plvt 0.42 20 viagb 100] [list MB2 $plvt 0.42 20] \
    [list MB3 $plvt 0.42 20] [list MB4 $plvt 0.42 20]]

set y 34.8
track vss $y {MK.t rd1.l MTa.l MR2a.r MR2b.l MTb.r rd2.r {4.45 34.8}} [list $vss_x]
set y 35.4
track vmid $y {MTa.g MR2a.l MR1a.l MR1b.r MR2b.r MTb.g} {40.5}
set y 36.0
track vref $y {MK.l MR1a.r MR1b.l MB4.r} {36.0}
set y 36.6
track kick $y {MK.r} {12.4}
track tail $y {MTa.r MTb.l} {21.0}

spine tail 21.0 18.33 36.87
spine vref 36.0 18.93 36.27
spine vmid 40.5 18.33 35.67

# guard ring around the reference, tied to vss on its left side
guard 4.2 27.9 93.0 40.8
rect viali 4.365 34.715 4.535 34.885

# Bias and qualifier chains
# Four 20 um devices in series with their gates on vss. Each junction rises in metal3 to its
# MIM above. The first device's guard ring carries metal1 along its bottom, tied to its source.
proc chain {y names} {
    global device vss_x vstore_x
    set first [lindex $names 0]
    set x [dict get $device($first) x]
    rect metal1 [expr {$x - 10.26}] [expr {$y - 0.9}] [expr {$x - 10.03}] [expr {$y - 0.3}]
    via via1 vstore [expr {$x - 10.145}] [expr {$y - 0.18}]
    wire metal2 vstore $vstore_x [expr {$y - 0.33}] [expr {$x - 10.145}] [expr {$y - 0.03}]
    via via2 vstore $vstore_x [expr {$y - 0.18}]
    wire metal1 vss $vss_x [expr {$y + 0.235}] [expr {[dict get $device([lindex $names end]) x] + 9.98}] [expr {$y + 0.465}]
    via {via1 via2} vss $vss_x [expr {$y + 0.35}]
    set junctions {}
    foreach left [lrange $names 0 end-1] right [lrange $names 1 end] {
        set x0 [expr {[dict get $device($left) x] + 10.03}]
        set x1 [expr {[dict get $device($right) x] - 10.03}]
        rect metal1 $x0 [expr {$y - 0.39}] $x1 [expr {$y + 0.03}]
        lappend junctions [expr {($x0 + $x1) / 2.0}]
    }
    return $junctions
}

set junctions [chain $yb {MB1 MB2 MB3 MB4}]
foreach x $junctions net {bias1 bias2 bias3} {
    via {via1 via2} $net $x [expr {$yb - 0.18}]
    spine $net $x [expr {$yb - 0.45}] 42.0
}
spine kick 12.4 36.33 42.0

set yq 56.0
row 16.8 $yq 0 [list [list MQP1 $plvt 0.42 20 viagb 100] [list MQP2 $plvt 0.42 20] \
    [list MQP3 $plvt 0.42 20] [list MQP4 $plvt 0.42 20]]
set qual [chain $yq {MQP1 MQP2 MQP3 MQP4}]
foreach x $qual net {qual1 qual2 qual3} {
    via {via1 via2} $net $x [expr {$yq - 0.18}]
    spine $net $x [expr {$yq - 0.45}] 58.2
}
set x [expr {[dict get $device(MQP4) x] + 10.145}]
via via1 qb $x [expr {$yq - 0.18}]
wire metal2 qb 89.0 [expr {$yq - 0.33}] 93.5 [expr {$yq - 0.03}]
via via2 qb 89.0 [expr {$yq - 0.18}]
via via2 qb 93.5 [expr {$yq - 0.18}]
spine qb 89.0 [expr {$yq - 0.45}] 58.2
spine qb 93.5 19.53 [expr {$yq + 0.09}]

# MIM capacitors
# vstore is on every top plate (metal4), gathered by a metal4 bus above each row. The inner
# node is on the metal3 bottom plate, reached by its spine from below.
set mim cap_mim_m3_1
proc mim {name x y size bus} {
    place $name $::mim $x $y 0 w $size l $size bconnect 0
    set top [expr {$y + $size / 2.0 - 0.6}]
    wire metal4 vstore [expr {$x - 3.0}] $top [expr {$x + 1.0}] [expr {$bus + 0.3}]
}
mim CK 13.0 47.8 12 54.7
mim CB1 [lindex $junctions 0] 45.8 8 54.7
mim CB2 [lindex $junctions 1] 45.8 8 54.7
mim CB3 [lindex $junctions 2] 45.8 8 54.7
mim CQI1 [lindex $qual 0] 62.0 8 66.8
mim CQI2 [lindex $qual 1] 62.0 8 66.8
mim CQI3 [lindex $qual 2] 62.0 8 66.8
mim CQ 88.5 60.5 5 66.8
foreach y {54.7 66.8} right {72.0 89.5} {
    wire metal4 vstore [expr {$vstore_x - 0.3}] [expr {$y - 0.3}] $right [expr {$y + 0.3}]
    via via3 vstore $vstore_x $y
}

# Divider capacitors
# CD1..CD8 form a ladder of four columns below the divider, CD(2k-1) in the lower row and CD(2k)
# above it. Every divider node then has a plate on the upper row, right under its gap or close
# to it, and the lower row is joined in metal4 across the row gap. The generator's via3 strip is
# mirrored to the left, so that in each column the upper strip drops onto the lower top plate,
# and each upper top plate drops onto the lower strip of the next column. These two links cross
# the 1.6 um row gap at two heights, kept 0.4 um apart and from the plates (wide metal4 spacing).
set cap_left 1.9
set cap_pitch 25.06
set cap_upper -29.4
set cap_lower -53.0
set cap_top [expr {$cap_upper + 11.0}]
set row_top [expr {$cap_upper - 11.0}]
set row_bottom [expr {$cap_lower + 11.0}]

proc column {index} {
    return [expr {$::cap_left + $index * $::cap_pitch}]
}

for {set index 0} {$index < 4} {incr index} {
    set left [column $index]
    set x [expr {$left + 11.93}]
    set below [expr {2 * $index + 1}]
    place CD$below $mim $x $cap_lower sideways w 22 l 22 bconnect 0
    place CD[expr {$below + 1}] $mim $x $cap_upper sideways w 22 l 22 bconnect 0

    set net [lindex $gaps $below]
    wire metal4 $net [expr {$left + 0.02}] [expr {$row_bottom + 0.905}] [expr {$left + 0.5}] [expr {$row_top - 0.04}]
    wire metal4 $net [expr {$left + 0.02}] [expr {$row_bottom + 0.905}] [expr {$left + 2.5}] [expr {$row_bottom + 1.205}]
    wire metal4 $net [expr {$left + 2.0}] [expr {$row_bottom - 0.4}] [expr {$left + 2.5}] [expr {$row_bottom + 1.205}]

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

foreach index {1 2 3 4 5 6} {
    set drop($index) [expr {$divider_x + $index * $pitch + 2.8}]
    via via2 [lindex $gaps $index] $drop($index) -4
}
tap div1 bottom $drop(1) -4
tap div2 top $drop(2) -4
tap div3 bottom $drop(3) -4
tap vqual top $drop(4) -4
tap vtap bottom $drop(5) -4 [expr {[column 2] + 0.3}] -16.6
tap div6 top $drop(6) -4 [expr {[column 2] + 2.3}] -15.8

# div7 and vstore come off MH's tracks, which already run out this far
set x [lindex [pin MH.r] 0]
via via2 div7 $x -13.1
tap div7 bottom $x -13.1 [expr {[column 3] + 3.2}] -13.1
set x [lindex [pin MH.t] 0]
via via2 vstore $x -12.5
tap vstore top $x -12.5 [expr {[column 3] + 2.3}] -14.2

# n-well under the ladder, tapped to vstore on its way to CD8
# Every bottom plate has about 10 fF to whatever lies beneath it. Over bare substrate this adds
# to each divider node's shunt to vss, and at ss_cold the rising threshold came out at 1.58 V
# (1.47 V with the well) and pg dropped with the store held at 1.2 V. Over the well, the plates
# load vstore instead.
# The tap rises left of MH's slot onto the vstore track, clear of a longer MH's gate contact.
rect nwell [expr {$cap_left - 0.4}] [expr {$cap_lower - 11.6}] [expr {[column 3] + 24.26}] [expr {$cap_top + 0.9}]
set x 61.5
set y [expr {$cap_top + 0.2}]
rect nsubdiff [expr {$x - 0.6}] [expr {$y - 0.5}] [expr {$x + 0.6}] [expr {$y + 0.5}]
rect nsc [expr {$x - 0.45}] [expr {$y - 0.15}] [expr {$x + 0.45}] [expr {$y + 0.15}]
rect locali [expr {$x - 0.55}] [expr {$y - 0.2}] [expr {$x + 0.55}] [expr {$y + 0.2}]
rect viali [expr {$x - 0.3}] [expr {$y - 0.15}] [expr {$x - 0.1}] [expr {$y + 0.15}]
wire metal1 vstore [expr {$x - 0.5}] [expr {$y - 0.2}] [expr {$x + 0.5}] [expr {$y + 0.2}]
wire metal1 vstore [expr {$x - 0.15}] $y [expr {$x + 0.15}] -12.5
via via1 vstore $x -12.5

# vss spine down to CD1
spine vss $vss_x [expr {$cap_lower - 1.0}] -4.5 0.8
wire metal3 vss [expr {$vss_x - 0.4}] [expr {$cap_lower - 1.0}] [expr {$cap_left + 0.3}] [expr {$cap_lower + 1.0}]

# ports
set pins [list vstore metal3 $vstore_x 10.0 pg metal3 80.0 20.7 vss metal3 $vss_x 10.0]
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
