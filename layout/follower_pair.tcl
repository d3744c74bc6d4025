# -----------------------------------------------------------------------------
# follower_pair.tcl  follower input pair, mirror load and tail
# -----------------------------------------------------------------------------

# MA and MB share one row, dummy MA MB MB MA dummy, and LA and LB another row
# in the same order. The dummies sit on ND. MA's gates (INN) are joined over
# the top pads and MB's (INP) under the bottom pads.
proc follower_pair {} {
    load follower_pair
    set x 13.44

    # tail
    mos T nfet_01v8 4 2 4 $x 2.785
    rail T -1
    gate_bar T -1
    foreach i {0 2 4} { strap T $i -1 }
    track T 3.585 {1 3}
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
