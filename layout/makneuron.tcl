# -----------------------------------------------------------------------------
# makneuron.tcl  layout of the makneuron core and its open-loop copy
# -----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
cd $here
foreach old [glob -nocomplain *.mag] { file delete $old }

units microns

# =============================================================================
# Paint
# =============================================================================

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# Straight wire along a centre line, with square ends half a width long
proc wire {layer width x1 y1 x2 y2} {
    if {abs($x1 - $x2) > 1e-6 && abs($y1 - $y2) > 1e-6} { error "wire $x1 $y1 $x2 $y2 is not straight" }
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# Wire through a list of corners
proc path {layer width args} {
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} break
        wire $layer $width $x1 $y1 $x2 $y2
    }
}

proc m1 {args} { path metal1 0.23 {*}$args }
proc m2 {args} { path metal2 0.26 {*}$args }
proc m3 {args} { path metal3 0.4 {*}$args }
proc m4 {args} { path metal4 0.4 {*}$args }

# Cuts with the metal around them that via.5a, met2.5 and via3.5 ask for.
# The long side of the enclosure runs along x when dir is h.
proc mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}

proc via1 {x y {dir v}} {
    lassign [expr {$dir eq "h" ? {0.16 0.13} : {0.13 0.16}}] dx dy
    rect metal1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect metal2 [expr {$x - $dy}] [expr {$y - $dx}] [expr {$x + $dy}] [expr {$y + $dx}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.35}] [expr {$y - 0.19}] [expr {$x + 0.35}] [expr {$y + 0.19}]
    rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Metal2 to metal4 in one stack
proc via23 {x y} {
    via2 $x $y
    via3 $x $y
}

proc pin {name layer x y} {
    box values $x $y $x $y
    label $name FreeSans 0.2 0 0 0 c $layer
    port make
}

proc mark {name layer x y} {
    box values $x $y $x $y
    label $name FreeSans 0.2 0 0 0 c $layer
}

# =============================================================================
# Devices
# =============================================================================

# The kit's generator draws a device centred on its origin, with a guard ring
# on li, every source and drain as a metal1 strip and a metal1 pad on each end
# of every gate, none of them joined. The offsets below are those of its
# drawing with pads at both ends.
array set pad_gap  {n 0.275 p 0.32}
array set ring_gap {n 0.785 p 0.83}

proc mos {name kit w l nf x y} {
    global dev
    units internal
    box values 0 0 0 0
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$kit w $w l $l nf $nf guard 1]
    units microns
    getcell $cell child 0 0 parent $x $y
    identify $name
    set dev($name) [list $x $y $w $l $nf [string index $kit 0]]

    # pads of a minimum-length gate are under met1.6's area
    if {$l < 0.5} {
        foreach side {1 -1} {
            rect metal1 [expr {$x - 0.16}] [expr {[py $name $side] - 0.13}] [expr {$x + 0.16}] [expr {[py $name $side] + 0.13}]
        }
    }
}

proc geometry {name} {
    global dev
    return $dev($name)
}

# Strip i (0 to nf) and gate k (1 to nf) centres
proc sx {name i} {
    lassign [geometry $name] x y w l nf
    return [expr {$x + ($i - $nf / 2.0) * ($l + 0.29)}]
}

proc gx {name k} {
    lassign [geometry $name] x y w l nf
    return [expr {$x + ($k - ($nf + 1) / 2.0) * ($l + 0.29)}]
}

# Strip end, gate pad row and ring centre line on side 1 (top) or -1 (bottom)
proc sy {name side} {
    lassign [geometry $name] x y w
    return [expr {$y + $side * $w / 2.0}]
}

proc py {name side} {
    global pad_gap
    lassign [geometry $name] x y w l nf type
    return [expr {$y + $side * ($w / 2.0 + $pad_gap($type))}]
}

proc ry {name side} {
    global ring_gap
    lassign [geometry $name] x y w l nf type
    return [expr {$y + $side * ($w / 2.0 + $ring_gap($type))}]
}

proc rx {name side} {
    lassign [geometry $name] x y w l nf
    return [expr {$x + $side * [half_width $l $nf]}]
}

# Width of the guard ring beside the device centre
proc half_width {l nf} {
    return [expr {$nf / 2.0 * ($l + 0.29) + 0.57}]
}

# Height of the guard ring above the device centre
proc half_height {kit w} {
    global ring_gap
    return [expr {$w / 2.0 + $ring_gap([string index $kit 0])}]
}

# One n-well over a row of PMOS, so that no two wells are closer than 1.27 um
proc well {first last} {
    rect nwell [expr {[rx $first -1] - 0.27}] [expr {min([ry $first -1], [ry $last -1]) - 0.27}] \
        [expr {[rx $last 1] + 0.27}] [expr {max([ry $first 1], [ry $last 1]) + 0.27}]
}

# Metal1 on one side of the guard ring, with contacts to its li
proc rail {name side} {
    set y [ry $name $side]
    set left [expr {[rx $name -1] + 0.3}]
    set right [expr {[rx $name 1] - 0.3}]
    rect metal1 [expr {[rx $name -1] - 0.115}] [expr {$y - 0.145}] [expr {[rx $name 1] + 0.115}] [expr {$y + 0.145}]
    set count [expr {max(1, int(($right - $left) / 0.8))}]
    for {set index 0} {$index <= $count} {incr index} {
        mcon [expr {$left + ($right - $left) * $index / $count}] $y
    }
}

# Join the gate pads of one row with metal1
proc gate_bar {name side} {
    lassign [geometry $name] x y w l nf
    set y [py $name $side]
    set half [expr {$l / 2.0 - 0.02}]
    rect metal1 [expr {[gx $name 1] - $half}] [expr {$y - 0.115}] [expr {[gx $name $nf] + $half}] [expr {$y + 0.115}]
}

# Strip i up or down onto the gate bar, for diodes
proc strip_to_gate {name i side} {
    set k [expr {max($i, 1)}]
    m1 [sx $name $i] [sy $name $side] [sx $name $i] [py $name $side] [gx $name $k] [py $name $side]
}

# Strip i to the ring rail on metal2
proc strap {name i side} {
    set x [sx $name $i]
    set y0 [expr {[sy $name $side] - $side * 0.25}]
    set y1 [ry $name $side]
    via1 $x $y0
    m2 $x $y0 $x $y1
    via1 $x $y1
}

# Metal2 track across a device at height y, with a via on each strip listed
proc track {name y strips} {
    set xs {}
    foreach i $strips {
        lappend xs [sx $name $i]
        via1 [sx $name $i] $y
    }
    m2 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
}

# Via on the pad of gate k, side 1 or -1
proc gate_via {name k side} {
    via1 [gx $name $k] [py $name $side] h
    return [list [gx $name $k] [py $name $side]]
}

# Port of a block, at a point where the top level may drop a via from metal3
proc port_at {block net x y} {
    global ports
    set ports($block,$net) [list $x $y]
}

# Supply on a ring rail, taken up to metal3
proc rail_port {block net x y} {
    via1 $x $y
    via2 $x $y
    port_at $block $net $x $y
}

# =============================================================================
# Input mirror
# =============================================================================

# M1 and M2 share one row of six fingers, dummy M1 M2 M2 M1 dummy, and so do
# M5 and M6. The dummies sit on the diode node with gate, drain and source.
proc input_mirror {} {
    load input_mirror

    # NMOS pair and enable switch
    mos MN nfet_01v8 2 2 6 7.44 1.785
    mos SW nfet_01v8 2 0.5 1 16.445 1.785
    rail MN -1
    rail SW -1
    gate_bar MN 1
    foreach i {0 1 5 6} { strip_to_gate MN $i 1 }
    strap MN 2 -1
    strap MN 4 -1
    track MN 2.085 {3}
    via1 [sx SW 0] 2.085
    m2 [sx MN 3] 2.085 [sx SW 0] 2.085

    # PMOS pair and park switch
    mos MP pfet_01v8 4 2 6 7.44 7.4
    mos PK pfet_01v8 1 0.5 1 16.445 7.4
    rail MP 1
    rail PK 1
    gate_bar MP -1
    foreach i {0 1 5 6} { strip_to_gate MP $i -1 }
    strap MP 2 1
    strap MP 4 1
    strap PK 0 1
    well MP PK
    m1 17.2 [ry PK 1] 17.2 [ry MP 1] [rx MP 1] [ry MP 1]

    # NP from the diodes to both switches
    set y 7.15
    via1 [sx MP 6] $y
    via1 [sx PK 1] $y
    via1 [sx SW 1] 1.535
    m2 [sx MP 6] $y 17.2 $y 17.2 1.535 [sx SW 1] 1.535

    # ENI to both switch gates
    m1 [gx SW 1] [py SW 1] [gx PK 1] [py PK -1]
    via1 [gx SW 1] 4.8
    via2 [gx SW 1] 4.8
    port_at input_mirror ENI [gx SW 1] 4.8

    # IN and VO
    lassign [gate_via MN 3 1] x y
    via2 $x $y
    port_at input_mirror IN $x $y
    via1 [sx MP 3] 7.4
    via2 [sx MP 3] 7.4
    port_at input_mirror VO [sx MP 3] 7.4

    # supplies
    rail_port input_mirror VSS 3.0 [ry MN -1]
    rail_port input_mirror VDD 3.0 [ry MP 1]
}

# =============================================================================
# Follower pair
# =============================================================================

# MA and MB share one row, dummy MA MB MB MA dummy, and LA and LB another row
# in the same order. The dummies sit on ND. MA's gates (INN) are joined over
# the top pads and MB's (INP) under the bottom pads.
proc follower_pair {} {
    load follower_pair
    set x 13.44

    # tail
    mos T nfet_01v8 4 2 8 $x 2.785
    rail T -1
    gate_bar T -1
    foreach i {0 2 4 6 8} { strap T $i -1 }
    track T 3.585 {1 3 5 7}
    lassign [gate_via T 1 -1] xb yb
    via2 $xb $yb
    port_at follower_pair VBN $xb $yb

    # input pair
    set y 9.455
    mos MM nfet_01v8_lvt 5 1 6 $x $y
    rail MM -1
    strip_to_gate MM 0 1
    strip_to_gate MM 6 1
    track MM [expr {$y - 1.5}] {2 4}
    m2 [sx MM 2] [expr {$y - 1.5}] [sx MM 2] 3.585
    gate_via MM 2 1
    gate_via MM 5 1
    m2 [gx MM 2] [py MM 1] [gx MM 5] [py MM 1]
    set xn [expr {([gx MM 3] + [gx MM 4]) / 2.0}]
    via2 [gx MM 2] [py MM 1]
    port_at follower_pair INN [gx MM 2] [py MM 1]
    gate_via MM 3 -1
    gate_via MM 4 -1
    m2 [gx MM 3] [py MM -1] [gx MM 4] [py MM -1]
    via2 $xn [py MM -1]
    port_at follower_pair INP $xn [py MM -1]

    # mirror load
    mos LL pfet_01v8_lvt 5 4 6 $x 17.07
    rail LL 1
    well LL LL
    gate_bar LL -1
    foreach i {0 1 5 6} { strip_to_gate LL $i -1 }
    strap LL 2 1
    strap LL 4 1

    # ND from the load's gates to the pair
    lassign [gate_via LL 2 -1] xd yd
    track MM [expr {$y + 1.5}] {0 1 5 6}
    m2 $xd $yd $xd [expr {$y + 1.5}] [sx MM 1] [expr {$y + 1.5}]

    # G1 from both rows on metal3
    via1 $x $y
    via2 $x $y
    via1 $x 17.07
    via2 $x 17.07
    m3 $x $y $x 17.07
    port_at follower_pair G1 $x 17.07

    # supplies
    rail_port follower_pair VSS [expr {[rx T -1] + 0.5}] [ry T -1]
    rail_port follower_pair VDD [expr {[rx LL -1] + 0.5}] [ry LL 1]
}

# =============================================================================
# Output pair
# =============================================================================

# M20's twenty fingers are split over two rows with their gates facing.
proc output_pair {} {
    load output_pair

    # class-A sink
    mos M20A nfet_01v8 4 2 10 12.02 2.785
    mos M20B nfet_01v8 4 2 10 12.02 8.355
    rail M20A -1
    rail M20B 1
    foreach i {0 2 4 6 8 10} {
        strap M20A $i -1
        strap M20B $i 1
    }
    gate_bar M20A 1
    gate_bar M20B -1
    foreach k {1 10} { m1 [gx M20A $k] [py M20A 1] [gx M20B $k] [py M20B -1] }
    track M20A 3.585 {1 3 5 7 9}
    track M20B 7.555 {1 3 5 7 9}
    lassign [gate_via M20B 3 -1] x y
    via2 $x $y
    port_at output_pair VBN $x $y

    # clamp
    mos CL nfet_01v8 1 0.5 1 25.605 3.835
    rail CL 1
    strap CL 1 1
    m1 25.0 [ry CL 1] 25.0 [ry M20B 1] [rx M20B 1] [ry M20B 1]
    via1 [sx CL 0] 3.585
    m2 [sx M20A 9] 3.585 [sx CL 0] 3.585

    # output device, enable switch and pull-up
    set y 17.97
    mos M10 pfet_01v8_lvt 10 1 10 7.02 $y
    mos SW pfet_01v8 5 0.5 4 16.79 $y
    mos PU pfet_01v8 1 0.5 1 20.505 $y
    well M10 PU
    rail M10 1
    rail SW 1
    rail PU 1
    foreach i {0 2 4} { strap SW $i 1 }
    strap PU 0 1
    m1 [sx SW 2] [ry SW 1] [sx SW 2] [ry M10 1] [rx M10 1] [ry M10 1]
    m1 [gx PU 1] [ry PU 1] [gx PU 1] [ry M10 1] [sx SW 2] [ry M10 1]

    # OUT down through both sink rows
    track M10 14.97 {1 3 5 7 9}
    foreach i {3 5} { m2 [sx M20A $i] 3.585 [sx M20A $i] 14.97 }

    # NS from the switch to the sources of M10
    track M10 19.5 {0 2 4 6 8 10}
    via1 [sx SW 1] 19.5
    via1 [sx SW 3] 19.5
    m2 [sx M10 10] 19.5 [sx SW 3] 19.5

    # G1 on the top gate pads, the pull-up and the top plate of Cc
    gate_bar M10 1
    gate_via M10 10 1
    via1 [sx PU 1] $y
    m2 [sx PU 1] $y [sx PU 1] [py M10 1] [gx M10 10] [py M10 1]
    set xg [gx M10 10]
    set yg [py M10 1]
    via23 $xg $yg
    port_at output_pair G1 $xg $yg

    # ENB to the switch and the clamp on metal3
    gate_bar SW -1
    lassign [gate_via SW 1 -1] xe ye
    via2 $xe $ye
    lassign [gate_via CL 1 -1] xc yc
    via2 $xc $yc
    m3 $xe $ye $xc $ye $xc $yc
    port_at output_pair ENB $xe $ye

    # ENI to the pull-up
    lassign [gate_via PU 1 -1] x y
    via2 $x $y
    port_at output_pair ENI $x $y

    # Miller capacitor and zero resistor
    units internal
    box values 0 0 0 0
    set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 27 l 27]
    set res [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 l 10 guard 1]
    units microns
    getcell $cap child 0 0 parent 43.93 14.43
    identify CC
    getcell $res child 0 0 parent 28.0 12.0
    identify RZ
    m4 $xg $yg 30.5 $yg
    via1 28.0 18.0
    via2 28.0 18.0
    m3 28.0 18.0 30.0 18.0
    via1 28.0 6.0
    m2 28.0 6.0 28.0 3.585 [sx CL 0] 3.585
    via2 28.0 6.0
    port_at output_pair OUT 28.0 6.0

    # supplies
    rail_port output_pair VSS 1.8 [ry M20A -1]
    rail_port output_pair VDD 3.5 [ry M10 1]
}

# =============================================================================
# Triode resistor
# =============================================================================

# M4 (three units), MR (one) and MRT (five) are W = 0.5 um, L = 20 um unit
# devices stacked with their rings shared, MRT M4 MRT MR M4 MRT MRT M4 MRT
# from the bottom, between two dummies on VSS. Drains reach their buses on the
# left, sources the VSS bus on the right.
proc triode_resistor {} {
    load triode_resistor
    set buses {NX 0.2 NR 0.95 VGT 1.7}
    set order {DUMMY MRT M4 MRT MR M4 MRT MRT M4 MRT DUMMY}
    set x [expr {2.4 + [half_width 20 1]}]
    set pitch [expr {2 * [half_height nfet 0.5]}]

    set index 0
    foreach device $order {
        set name U$index
        set y [expr {$pitch / 2.0 + $index * $pitch}]
        mos $name nfet_01v8 0.5 20 1 $x $y
        via1 [sx $name 1] $y
        if {$device eq "DUMMY"} {
            set side [expr {$index == 0 ? -1 : 1}]
            strip_to_gate $name 0 $side
            strip_to_gate $name 1 $side
        } else {
            set drain [dict get {M4 NX MR VGT MRT NR} $device]
            set xb [dict get $buses $drain]
            m1 [sx $name 0] $y $xb $y
            via1 $xb $y
            lappend spans($drain) $y
            if {$index > 1} { m1 $x [py U[expr {$index - 1}] 1] $x [py $name -1] }
        }
        if {$device eq "MR"} { strip_to_gate $name 0 1 }
        incr index
    }

    # VSS bus and rail
    set last U[expr {$index - 1}]
    rail U0 -1
    m2 [sx U0 1] [ry U0 -1] [sx U0 1] [lindex [geometry $last] 1]
    via1 [sx U0 1] [ry U0 -1]
    rail_port triode_resistor VSS [expr {[sx U0 1] - 1.0}] [ry U0 -1]

    # diode on top, its source on NX
    set y [expr {[ry $last 1] + 0.6 + [half_height nfet 1]}]
    mos M3 nfet_01v8 1 6 1 [expr {2.4 + [half_width 6 1]}] $y
    strip_to_gate M3 1 1
    m1 [sx M3 0] $y [dict get $buses NX] $y
    via1 [dict get $buses NX] $y
    lappend spans(NX) $y
    via1 [sx M3 1] $y
    via2 [sx M3 1] $y
    port_at triode_resistor VO [sx M3 1] $y

    # buses
    foreach net {NX NR VGT} {
        set xb [dict get $buses $net]
        m2 $xb [tcl::mathfunc::min {*}$spans($net)] $xb [tcl::mathfunc::max {*}$spans($net)]
    }
    foreach net {NR VGT} {
        set xb [dict get $buses $net]
        set yb [tcl::mathfunc::max {*}$spans($net)]
        via2 $xb $yb
        port_at triode_resistor $net $xb $yb
    }
}

# =============================================================================
# Channels
# =============================================================================

# The bias is wired through channels between its rows. Each net has a metal3
# track in every channel it needs and one metal4 column at the left edge that
# joins its tracks. Devices reach a track on metal2.
set track_pitch 0.7

proc channel {name base nets} {
    global channels track_pitch
    set index 0
    foreach net $nets {
        set channels($name,$net) [expr {$base + $index * $track_pitch}]
        incr index
    }
    return [expr {$base + ($index - 1) * $track_pitch + 0.5}]
}

proc hook {net ch x y} {
    global channels reach
    set ty $channels($ch,$net)
    m2 $x $y $x $ty
    via2 $x $ty
    lappend reach($ch,$net) $x
}

# Single-finger strip i, through a via beside it on the outer side
proc hook_strip {name i net ch} {
    lassign [geometry $name] x y
    set xs [sx $name $i]
    set xv [expr {$xs + ($i == 0 ? -0.4 : 0.4)}]
    m1 $xs $y $xv $y
    via1 $xv $y
    hook $net $ch $xv $y
}

proc hook_gate {name k side net ch} {
    lassign [gate_via $name $k $side] x y
    hook $net $ch $x $y
}

proc draw_channels {columns} {
    global channels reach
    foreach key [array names reach] {
        lassign [split $key ,] ch net
        set ty $channels($key)
        set xc [dict get $columns $net]
        m3 $xc $ty [tcl::mathfunc::max {*}$reach($key)] $ty
        via3 $xc $ty
        lappend spans($net) $ty
    }
    foreach net [array names spans] {
        set xc [dict get $columns $net]
        m4 $xc [expr {[tcl::mathfunc::min {*}$spans($net)] - 0.4}] $xc [expr {[tcl::mathfunc::max {*}$spans($net)] + 0.4}]
    }
}

# Devices of one row, left to right, their rings 0.6 um apart and lined up
# on the side given
proc row {x base align devices} {
    foreach device $devices {
        lassign $device name kit w l nf
        set half [half_width $l $nf]
        set x [expr {$x + $half}]
        mos $name $kit $w $l $nf $x [expr {$base - $align * [half_height $kit $w]}]
        set x [expr {$x + $half + 0.6}]
    }
    return $x
}

# =============================================================================
# Bias
# =============================================================================

# Rows from the bottom: MN2, the small NMOS, the small PMOS with the long
# start-up pull-ups, and the PMOS mirror. Strips go to the channel on the far
# side of the row's gates.
proc bias {} {
    global channels reach
    load bias
    set x0 8.5
    set columns {EN 0.5 ENB 1.2 ENI 1.9 VBN 2.6 VBP 3.3 VGT 4.0 NS 4.7 NR 5.4 NA 6.1}

    # MN2, sources on NR
    row $x0 0.5 -1 {{MN2 nfet_01v8 4 2 16}}
    rail MN2 -1
    gate_bar MN2 1
    set y [lindex [geometry MN2] 1]
    track MN2 [expr {$y - 1.0}] {0 2 4 6 8 10 12 14 16}
    track MN2 [expr {$y + 1.0}] {1 3 5 7 9 11 13 15}
    set top [channel C0 [expr {[ry MN2 1] + 0.8}] {ENB ENI VBN NR VGT NS VBP}]
    hook NR C0 [sx MN2 0] [expr {$y - 1.0}]
    hook VBP C0 [sx MN2 1] [expr {$y + 1.0}]
    hook_gate MN2 16 1 VBN C0

    # small NMOS
    set base [expr {$top + 0.6}]
    set right [row $x0 $base -1 {
        {I1N nfet_01v8 0.5 0.15 1} {I2N nfet_01v8 0.5 0.15 1} {PD2 nfet_01v8 1 0.5 1}
        {MN1 nfet_01v8 4 2 2} {PDG nfet_01v8 0.42 0.5 1} {SUS nfet_01v8 4 0.5 1}
        {SUK nfet_01v8 0.42 1 1} {SUO nfet_01v8 0.42 0.5 1}}]
    rect metal1 [expr {$x0 - 1.5}] [expr {$base - 0.145}] [expr {$right - 0.3}] [expr {$base + 0.145}]
    foreach name {I1N I2N PD2 MN1 PDG SUS SUK SUO} { rail $name -1 }
    foreach {name drain gate} {I1N ENB EN I2N ENI ENB PD2 VBN ENB PDG VGT ENB SUS NS VBN SUK VBP NS SUO NS ENB} {
        strap $name 0 -1
        hook_strip $name 1 $drain C0
    }
    set vss_high $base
    set top [expr {$base + 2 * [half_height nfet 4]}]
    set top [channel C1 [expr {$top + 0.8}] {EN ENB VBN VBP NS ENI}]
    foreach {name gate} {I1N EN I2N ENB PD2 ENB PDG ENB SUS VBN SUK NS SUO ENB} {
        hook_gate $name 1 1 $gate C1
    }
    gate_bar MN1 1
    strip_to_gate MN1 0 1
    strip_to_gate MN1 2 1
    strap MN1 1 -1
    hook_gate MN1 1 1 VBN C1

    # VSS from MN2's rail up to the small NMOS
    set xv [expr {$x0 - 1.3}]
    set low [ry MN2 -1]
    m1 $xv $low [rx MN2 -1] $low
    via1 $xv $low
    m2 $xv $low $xv $vss_high
    via1 $xv $vss_high

    # small PMOS and start-up pull-ups
    set base [expr {$top + 0.6 + 2 * [half_height pfet 1] + 0.3}]
    set right [row $x0 $base 1 {
        {I1P pfet_01v8 1 0.15 1} {I2P pfet_01v8 1 0.15 1} {PD1 pfet_01v8 1 0.5 1}
        {SU1 pfet_01v8 0.5 20 1} {SU2 pfet_01v8 0.5 20 1}}]
    well I1P SU2
    rect metal1 [expr {$x0 - 0.415}] [expr {$base - 0.145}] [expr {$right - 0.3}] [expr {$base + 0.145}]
    foreach name {I1P I2P PD1 SU1 SU2} { rail $name 1 }
    set top [channel C2 [expr {$base + 1.0}] {ENB ENI VBP VBN VGT NA NS}]
    foreach {name drain gate} {I1P ENB EN I2P ENI ENB PD1 VBP ENI SU1 NA ENB} {
        strap $name 0 1
        hook_strip $name 1 $drain C2
        hook_gate $name 1 -1 $gate C1
    }
    hook_strip SU2 0 NA C2
    hook_strip SU2 1 NS C2
    hook_gate SU2 1 -1 ENB C1
    set vdd_low $base

    # PMOS mirror, MP1 (a), MP2 (b) and MPR (c) in three rows of four
    # fingers, a b b c, b c c a, c a a b, with MPS above them
    set xm [expr {$x0 + [half_width 8 4]}]
    set y0 [expr {$top + 0.9 + [half_height pfet 4]}]
    set pitch [expr {2 * [half_height pfet 4]}]
    set rows {{VBN VBP VGT} {VBP VGT VBN} {VGT VBN VBP}}
    set xr [expr {$xm + [half_width 8 4] + 0.8}]
    set right_columns [dict create VBN $xr VBP [expr {$xr + 0.8}] VGT [expr {$xr + 1.6}]]
    set lanes {VBN -1.0 VBP 0.0 VGT 1.0}
    set index 0
    foreach nets $rows {
        set name MPA$index
        set y [expr {$y0 + $index * $pitch}]
        mos $name pfet_01v8 4 8 4 $xm $y
        rail $name 1
        gate_bar $name 1
        gate_bar $name -1
        strap $name 1 1
        strap $name 3 1
        foreach strip {0 2 4} net $nets {
            set yt [expr {$y + [dict get $lanes $net]}]
            set xc [dict get $right_columns $net]
            via1 [sx $name $strip] $yt
            m2 [sx $name $strip] $yt $xc $yt
            via23 $xc $yt
            lappend spans($net) $yt
        }
        if {$index > 0} {
            foreach k {1 4} {
                gate_via $name $k -1
                gate_via MPA[expr {$index - 1}] $k 1
                m2 [gx $name $k] [py $name -1] [gx $name $k] [py MPA[expr {$index - 1}] 1]
            }
        }
        rect metal1 [expr {$x0 - 0.415}] [expr {[ry $name 1] - 0.145}] [rx $name -1] [expr {[ry $name 1] + 0.145}]
        incr index
    }
    hook_gate MPA0 1 -1 VBP C2
    foreach net {VBN VBP VGT} {
        set xc [dict get $right_columns $net]
        lappend reach(C2,$net) $xc
        via3 $xc $channels(C2,$net)
        m4 $xc $channels(C2,$net) $xc [tcl::mathfunc::max {*}$spans($net)]
    }

    # MPS, the standing current into VO
    set last MPA2
    set y [expr {[ry $last 1] + 0.6 + [half_height pfet 3]}]
    mos MPS pfet_01v8 3 8 2 $xm $y
    rail MPS 1
    gate_bar MPS -1
    strap MPS 0 1
    strap MPS 2 1
    gate_via MPS 1 -1
    gate_via $last 2 1
    m2 [gx MPS 1] [py MPS -1] [gx $last 2] [py $last 1]
    rect nwell [expr {[rx MPA0 -1] - 0.27}] [expr {[ry MPA0 -1] - 0.27}] [expr {[rx MPA0 1] + 0.27}] [expr {[ry MPS 1] + 0.27}]
    rect metal1 [expr {$x0 - 0.415}] [expr {[ry MPS 1] - 0.145}] [rx MPS -1] [expr {[ry MPS 1] + 0.145}]
    via1 [sx MPS 1] $y
    via2 [sx MPS 1] $y
    port_at bias VO [sx MPS 1] $y

    # VDD up the left edge of the PMOS rows
    m1 [expr {$x0 - 0.3}] $vdd_low [expr {$x0 - 0.3}] [ry MPS 1]

    draw_channels $columns
    foreach {net ch} {EN C1 ENB C1 ENI C1 VBN C1 VGT C2 NR C0} {
        port_at bias $net [dict get $columns $net] $channels($ch,$net)
    }
    rail_port bias VSS $xv $low
    rail_port bias VDD [expr {$x0 - 0.3}] $vdd_low
}

# =============================================================================
# Core
# =============================================================================

# Block origins in the core
set origins {
    output_pair     {0.0  0.0}
    bias            {0.0  30.0}
    follower_pair   {61.0 0.0}
    input_mirror    {61.0 23.0}
    triode_resistor {61.0 36.0}
}

proc at {block net} {
    global ports origins
    lassign [dict get $origins $block] x0 y0
    lassign $ports($block,$net) x y
    return [list [expr {$x0 + $x}] [expr {$y0 + $y}]]
}

# Metal3 and metal4 between ports, a via3 at every corner and port
proc route {args} {
    set points {}
    foreach point $args {
        if {[string is double [lindex $point 0]]} { lappend points {*}$point } else { lappend points {*}[at {*}$point] }
    }
    set layers {}
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} break
        set layer [expr {abs($x1 - $x2) < 1e-6 ? "metal4" : "metal3"}]
        wire $layer 0.4 $x1 $y1 $x2 $y2
        lappend layers $layer
    }

    # a via wherever metal4 meets a corner or a port
    set before ""
    foreach {x y} $points after [concat $layers {{}}] {
        if {"metal4" in [list $before $after]} { via3 $x $y }
        set before $after
    }
}

# The open copy leaves out the strap from OUT to the follower's INN and has
# INN on a pin of its own. Routes above the bias run at the heights below.
proc core {name open} {
    global origins
    load $name
    dict for {block origin} $origins {
        getcell $block child 0 0 parent {*}$origin
        identify x$block
    }
    set over {VGT 86.6 NR 87.3 ENI 88.0 VDD 88.7 EN 89.4}

    # VO from the mirror, the standing current and the triode load into the follower
    lassign [at input_mirror VO] xo yo
    lassign [at bias VO] xs ys
    lassign [at triode_resistor VO] xt yt
    route {bias VO} [list $xo $ys] [list $xo $yt] {triode_resistor VO}
    route [list $xo $yt] {input_mirror VO} [list $xo [lindex [at follower_pair INP] 1]] {follower_pair INP}
    mark VO metal4 $xo 20.0

    # G1 from the follower over the mirror to the top plate of Cc
    lassign [at follower_pair G1] xf yf
    wire metal4 0.4 50.0 27.0 50.0 29.6
    via3 50.0 29.6
    route {50.0 29.6} [list $xf 29.6] {follower_pair G1}
    mark G1 metal3 55.0 29.6

    # OUT back to the follower's INN below the blocks
    lassign [at output_pair OUT] xa ya
    lassign [at follower_pair INN] xb yb
    if {$open} {
        route {output_pair OUT} [list $xa -1.0] {40.0 -1.0}
        pin OUT metal3 39.0 -1.0
        route {follower_pair INN} [list $xb -1.0] {60.0 -1.0}
        pin INN metal3 61.0 -1.0
    } else {
        route {output_pair OUT} [list $xa -1.0] [list $xb -1.0] {follower_pair INN}
        pin OUT metal3 39.0 -1.0
    }

    # VBN to the sink and the tail
    lassign [at bias VBN] xv yv
    route {bias VBN} [list $xv [lindex [at output_pair VBN] 1]] {output_pair VBN}
    lassign [at follower_pair VBN] xt yt
    route [list $xv [lindex [at output_pair VBN] 1]] [list $xv -2.0] [list $xt -2.0] {follower_pair VBN}
    mark VBN metal3 30.0 -2.0

    # enables
    lassign [at bias ENB] x y
    route {bias ENB} [list $x [lindex [at output_pair ENB] 1]] {output_pair ENB}
    lassign [at bias ENI] x y
    route {bias ENI} [list $x [lindex [at output_pair ENI] 1]] {output_pair ENI}
    lassign [at input_mirror ENI] xm ym
    route {bias ENI} [list $x [dict get $over ENI]] [list $xm [dict get $over ENI]] {input_mirror ENI}
    lassign [at bias EN] x y
    wire metal4 0.4 $x $y $x [dict get $over EN]
    pin EN metal4 $x [dict get $over EN]

    # VGT and NR over the bias to the triode
    foreach net {VGT NR} {
        lassign [at bias $net] x y
        lassign [at triode_resistor $net] xg yg
        route [list $x $y] [list $x [dict get $over $net]] [list $xg [dict get $over $net]] [list triode_resistor $net]
    }
    mark VGT metal3 40.0 [dict get $over VGT]

    # IN
    lassign [at input_mirror IN] x y
    wire metal3 0.4 $x $y 62.8 $y
    pin IN metal3 63.0 $y

    # VSS under the blocks
    foreach block {output_pair bias follower_pair input_mirror triode_resistor} {
        lassign [at $block VSS] x y
        route [list $x $y] [list $x -3.0]
    }
    wire metal3 0.4 [lindex [at output_pair VSS] 0] -3.0 [lindex [at triode_resistor VSS] 0] -3.0
    pin VSS metal3 20.0 -3.0

    # VDD over the blocks, down between the bias and the right column
    lassign [at bias VDD] xb yb
    set high [dict get $over VDD]
    route {output_pair VDD} [list $xb [lindex [at output_pair VDD] 1]] {bias VDD} [list $xb $high] [list 60.3 $high] \
        [list 60.3 [lindex [at follower_pair VDD] 1]] {follower_pair VDD}
    lassign [at input_mirror VDD] x y
    wire metal3 0.4 60.3 $y $x $y
    via3 60.3 $y
    pin VDD metal3 30.0 $high
}

input_mirror
follower_pair
output_pair
triode_resistor
bias
core makneuron 0
core makneuron_open 1
# the empty start-up cell would otherwise be written too
cellname delete (UNNAMED)
writeall force
quit -noprompt
