# -----------------------------------------------------------------------------
# procs.tcl  drawing procedures shared by the block scripts
# -----------------------------------------------------------------------------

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

# Join the gate pads of one row, or of gates first to last, with metal1
proc gate_bar {name side {first 1} {last ""}} {
    lassign [geometry $name] x y w l nf
    if {$last eq ""} { set last $nf }
    set y [py $name $side]
    set half [expr {$l / 2.0 - 0.02}]
    rect metal1 [expr {[gx $name $first] - $half}] [expr {$y - 0.115}] [expr {[gx $name $last] + $half}] [expr {$y + 0.115}]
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

# A metal2 drop that comes too close to another net's drop is reported, since
# drops from the rows above and below a channel share its height.
proc hook {net ch x y} {
    global channels reach drops
    set ty $channels($ch,$net)
    set low [expr {min($y, $ty) - 0.3}]
    set high [expr {max($y, $ty) + 0.3}]
    foreach drop [expr {[info exists drops] ? $drops : {}}] {
        lassign $drop other ox olow ohigh
        if {$other ne $net && abs($ox - $x) < 0.55 && $low < $ohigh && $olow < $high} {
            puts "hook: $net at $x, $y meets $other at $ox"
        }
    }
    lappend drops [list $net $x $low $high]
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
