# -----------------------------------------------------------------------------
# makneuron.tcl  layout of the makneuron core and its variants
# -----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
cd $here
foreach old [glob -nocomplain *.mag] { file delete $old }

units microns

# blocks
source procs.tcl
foreach block {input_mirror follower_pair output_pair triode_resistor bias} {
    source $block.tcl
}

# =============================================================================
# Core
# =============================================================================

# Block origins in the core, the right column at x = right
set right 80.0
set origins [list \
    output_pair     {0.0 0.0} \
    bias            {0.0 26.2} \
    follower_pair   [list $right 0.0] \
    input_mirror    [list $right 23.0] \
    triode_resistor [list $right 36.0]]

set low [lindex [dict get $origins bias] 1]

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

# Routes above the bias run from 1.4 um over its top, 0.7 um apart
proc heights {} {
    global origins
    load bias
    select top cell
    set y [expr {[lindex [dict get $origins bias] 1] + [lindex [box values] 3] + 1.4}]
    foreach net {VGT NR READY IN VDD EN} {
        dict set over $net $y
        set y [expr {$y + 0.7}]
    }
    return $over
}

# The open variant leaves out the strap from OUT to the follower's INN and has
# INN on a pin of its own. The taps variant is the core with its bias and
# enable nets on pins at the top edge.
proc core {name variant} {
    global origins over right low
    load $name
    dict for {block origin} $origins {
        getcell $block child 0 0 parent {*}$origin
        identify x$block
    }

    # VO from the mirror and the triode load into the follower
    lassign [at input_mirror VO] xo yo
    lassign [at triode_resistor VO] xt yt
    route {triode_resistor VO} [list $xo $yt] {input_mirror VO} [list $xo [lindex [at follower_pair INP] 1]] {follower_pair INP}
    mark VO metal4 $xo 20.0

    # Metal3 must keep 1.34 um from the plates of Cc, so G1 and OUT pass it on
    # metal4 and drop to metal3 at x = clear.
    set clear 56.0

    # G1 from the top plate of Cc over its right edge to the follower
    lassign [at output_pair G1] xc yc
    lassign [at follower_pair G1] xf yf
    set yg [expr {$low - 0.4}]
    path metal4 0.4 $xc $yc $xc $yg $clear $yg $clear 22.0
    via3 $clear 22.0
    route [list $clear 22.0] [list $xf 22.0] {follower_pair G1}
    mark G1 metal3 60.0 22.0

    # OUT under Cc back to the follower's INN
    lassign [at output_pair OUT] xa ya
    lassign [at follower_pair INN] xb yb
    path metal4 0.4 $xa $ya $xa -1.0 $clear -1.0
    via3 $xa $ya
    via3 $clear -1.0
    if {$variant eq "open"} {
        wire metal3 0.4 $clear -1.0 62.0 -1.0
        route {follower_pair INN} [list $xb -1.0] [list [expr {$right - 1.0}] -1.0]
        pin INN metal3 $right -1.0
    } else {
        route [list $clear -1.0] [list $xb -1.0] {follower_pair INN}
    }

    # OUT drops on metal4 to the bottom edge, so that a chip router reaches
    # it from outside the obstruction of the abstract.
    via3 60.0 -1.0
    wire metal4 0.4 60.0 -1.0 60.0 -3.0
    pin OUT metal4 60.0 -3.0

    # VBN to the sink and the tail
    lassign [at bias VBN] xv yv
    route {bias VBN} [list $xv [lindex [at output_pair VBN] 1]] {output_pair VBN}
    lassign [at follower_pair VBN] xt yt
    route [list $xv [lindex [at output_pair VBN] 1]] [list $xv -2.0] [list $xt -2.0] {follower_pair VBN}
    mark VBN metal3 30.0 -2.0

    # enables and ready
    lassign [at bias ENB] x y
    route {bias ENB} [list $x [lindex [at output_pair ENB] 1]] {output_pair ENB}
    lassign [at bias READY] x y
    route {bias READY} [list $x [lindex [at output_pair READY] 1]] {output_pair READY}
    lassign [at input_mirror READY] xm ym
    route {bias READY} [list $x [dict get $over READY]] [list $xm [dict get $over READY]] {input_mirror READY}
    mark READY metal3 [expr {$xm - 2.0}] [dict get $over READY]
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

    # IN, with the standing current from the bias over its top, and its pin
    # on a metal4 riser at the top edge
    lassign [at input_mirror IN] x y
    lassign [at bias IN] xs ys
    route {bias IN} [list $xs [dict get $over IN]] [list $x [dict get $over IN]] {input_mirror IN}
    wire metal4 0.4 $x [dict get $over IN] $x [dict get $over EN]
    pin IN metal4 $x [dict get $over EN]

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
    set xd [expr {$right - 0.7}]
    # VDD leaves the output pair left of G1's metal4 to Cc
    lassign [at output_pair VDD] xp yp
    set yd [expr {$low - 1.1}]
    route {output_pair VDD} [list 11.5 $yp] [list 11.5 $yd] [list $xb $yd] {bias VDD} [list $xb $high] [list $xd $high] \
        [list $xd [lindex [at follower_pair VDD] 1]] {follower_pair VDD}
    lassign [at input_mirror VDD] x y
    wire metal3 0.4 $xd $y $x $y
    via3 $xd $y
    pin VDD metal3 30.0 $high

    # Taps rise on metal4 from the bias columns to EN's height, so they pass
    # the metal3 routes over the bias without a via.
    if {$variant eq "taps"} {
        set top [dict get $over EN]
        foreach net {ENB ENI READY VBN VBP VGT} {
            lassign [at bias $net] x y
            wire metal4 0.4 $x $y $x $top
            pin $net metal4 $x $top
        }
    }
}

# cells
input_mirror
follower_pair
output_pair
triode_resistor
bias
set over [heights]
core makneuron closed
core makneuron_open open
core makneuron_taps taps
# the empty start-up cell would otherwise be written too
cellname delete (UNNAMED)
writeall force
quit -noprompt
