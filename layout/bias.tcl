# -----------------------------------------------------------------------------
# bias.tcl  beta-multiplier bias, enables and start-up
# -----------------------------------------------------------------------------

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
    set top [channel C2 [expr {$base + 1.0}] {ENB ENI VBP NA NS}]
    foreach {name drain gate} {I1P ENB EN I2P ENI ENB PD1 VBP ENI SU1 NA ENB} {
        strap $name 0 1
        hook_strip $name 1 $drain C2
        hook_gate $name 1 -1 $gate C1
    }
    hook_strip SU2 0 NA C2
    hook_strip SU2 1 NS C2
    hook_gate SU2 1 -1 ENB C1
    set vdd_low $base

    # PMOS mirror
    # Rows of 4/8 um fingers on VBP from the bottom, each pair of fingers on
    # one drain strip. Rows are padded to one width with dummies on VDD. MP1
    # and MP2 cross in rows 2 and 4, MPR takes rows 1 and 5 and MPS the
    # centre, so all four centroids fall on the centre of row 3 (0 um off).
    # A drain net with a column joins it on metal3. Any other becomes a port
    # of the block, so it must have one pair of fingers only.
    set mirror {
        {MPR MPR}
        {MP2 MP2 MP1 MP1}
        {MPS MPS}
        {MP1 MP1 MP2 MP2}
        {MPR MPR}
    }
    set drains {MP1 VBN MP2 VBP MPR VGT MPS VO}
    set lanes {-1.0 1.0 0.0}
    set width [expr {[tcl::mathfunc::max {*}[lmap fingers $mirror {llength $fingers}]] + 2}]
    set xm [expr {$x0 + [half_width 8 $width]}]
    set pitch [expr {2 * [half_height pfet 4]}]
    set y0 [expr {$top + 0.9 + $pitch / 2.0}]

    set index 0
    foreach fingers $mirror {
        set name MPA$index
        set y [expr {$y0 + $index * $pitch}]
        set first [expr {($width - [llength $fingers]) / 2 + 1}]
        set last [expr {$first + [llength $fingers] - 1}]
        mos $name pfet_01v8 4 8 $width $xm $y
        rail $name 1
        rect metal1 [expr {$x0 - 0.415}] [expr {[ry $name 1] - 0.145}] [rx $name -1] [expr {[ry $name 1] + 0.145}]

        # gates on VBP, dummies on VDD
        gate_bar $name 1 $first $last
        gate_bar $name -1 $first $last
        gate_bar $name -1 1 [expr {$first - 1}]
        gate_bar $name -1 [expr {$last + 1}] $width
        strip_to_gate $name 0 -1
        strip_to_gate $name $width -1
        if {$index > 0} {
            set below MPA[expr {$index - 1}]
            foreach k [lsort -unique [list [expr {max($first, $below_first)}] [expr {min($last, $below_last)}]]] {
                gate_via $name $k -1
                gate_via $below $k 1
                m2 [gx $name $k] [py $name -1] [gx $name $k] [py $below 1]
            }
        } else {
            hook_gate $name $first -1 VBP C2
        }

        # drain strips to lanes, the rest to VDD
        set row_nets {}
        for {set i 0} {$i <= $width} {incr i} {
            set offset [expr {$i - $first}]
            if {$offset < 0 || $offset >= [llength $fingers] || $offset % 2} {
                strap $name $i 1
                continue
            }
            set device [lindex $fingers $offset]
            if {[lindex $fingers $offset+1] ne $device} { error "bias: $name fingers $offset and [expr {$offset + 1}] share a drain" }
            set net [dict get $drains $device]
            if {$net ni $row_nets} { lappend row_nets $net }
            set yl [expr {$y + [lindex $lanes [lsearch $row_nets $net]]}]
            via1 [sx $name $i] $yl
            if {[dict exists $columns $net]} {
                set channels($name,$net) $yl
                hook $net $name [sx $name $i] $yl
            } else {
                via2 [sx $name $i] $yl
                port_at bias $net [sx $name $i] $yl
            }
        }

        # centroids
        for {set k $first} {$k <= $last} {incr k} {
            set device [lindex $fingers [expr {$k - $first}]]
            dict lappend centroid_x $device [gx $name $k]
            dict lappend centroid_y $device $y
        }
        set below_first $first
        set below_last $last
        incr index
    }
    set top_row MPA[expr {$index - 1}]
    rect nwell [expr {[rx MPA0 -1] - 0.27}] [expr {[ry MPA0 -1] - 0.27}] [expr {[rx MPA0 1] + 0.27}] [expr {[ry $top_row 1] + 0.27}]
    set yc [expr {$y0 + ($index - 1) * $pitch / 2.0}]
    dict for {device xs} $centroid_x {
        set ys [dict get $centroid_y $device]
        puts [format "bias: %s centroid %.3f, %.3f um from the array centre" $device \
            [expr {[tcl::mathop::+ {*}$xs] / [llength $xs] - $xm}] [expr {[tcl::mathop::+ {*}$ys] / [llength $ys] - $yc}]]
    }

    # VDD up the left edge of the PMOS rows
    m1 [expr {$x0 - 0.3}] $vdd_low [expr {$x0 - 0.3}] [ry $top_row 1]

    draw_channels $columns
    foreach {net ch} {EN C1 ENB C1 ENI C1 VBN C1 VGT C0 NR C0} {
        port_at bias $net [dict get $columns $net] $channels($ch,$net)
    }
    rail_port bias VSS $xv $low
    rail_port bias VDD [expr {$x0 - 0.3}] $vdd_low
}
