# -----------------------------------------------------------------------------
# triode_resistor.tcl  M3 diode over the stack of triode units
# -----------------------------------------------------------------------------

# M4, MR and MRT are W = 0.5 um, L = 20 um units, three, five and five of
# them, stacked with their rings shared between two dummies on VSS. From the
# bottom the order is M4 MRT MRT MR MRT MR MR MR M4 MR M4 MRT MRT, which puts
# all three centroids exactly on place 7, the middle unit of MR. M4 has no
# exact centroid when MR's five units are one group at the centre, so two of
# them sit one place out on either side. Drains reach their buses on the
# left, sources the VSS bus on the right.
proc triode_resistor {} {
    load triode_resistor
    set buses {NX 0.2 NR 0.95 VGT 1.7}
    set order {DUMMY M4 MRT MRT MR MRT MR MR MR M4 MR M4 MRT MRT DUMMY}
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
