# -----------------------------------------------------------------------------
# bias.tcl  beta-multiplier bias, enables, start-up and ready
# -----------------------------------------------------------------------------

# Small devices of one finger. Strip 0 is the source on the row's supply
# unless a source net is given, strip 1 the drain.
proc small_devices {table drain_ch gate_ch side} {
    foreach entry $table {
        lassign $entry name drain gate source
        if {$source eq ""} {
            strap $name 0 $side
        } else {
            hook_strip $name 0 $source $drain_ch
        }
        hook_strip $name 1 $drain $drain_ch
        hook_gate $name 1 [expr {-$side}] $gate $gate_ch
    }
}

# Rows from the bottom: the loop and follower NMOS with MT and CLT, the small
# NMOS with CX, the small PMOS with the long start-up pull-ups, and the PMOS
# array with a short row beside it. Every net has a metal4 column at the left
# edge.
proc bias {} {
    global channels reach
    load bias
    # CMP is kept a track or a column away from every other net but NB,
    # since coupling into it, above all from VGT and CMPB as they swing the
    # other way, slows the ready comparator and with it the wake-up. NB moves
    # only while the kick runs, well before the comparator decides.
    set nets {EN ENB ENI READY VBN VBP VBR VGT NR NS NA SN CMPB CMPD X XB IN NB CMP}
    set columns {}
    set index 0
    foreach net $nets {
        dict set columns $net [expr {0.5 + $index * 0.7}]
        incr index
    }
    dict unset columns -
    set x0 [expr {[lindex $columns end] + 2.4}]

    # =========================================================================
    # Loop and follower NMOS
    # =========================================================================

    set right [row $x0 0.5 -1 {
        {MN2 nfet_01v8 4 2 7} {MN1 nfet_01v8 4 2 1} {MNF nfet_01v8 4 2 2}
        {MT nfet_01v8 0.5 20 1} {CLT nfet_01v8 0.42 4 1}}]
    foreach name {MN2 MN1 MNF MT CLT} { rail $name -1 }
    rect metal1 [expr {$x0 - 1.5}] [expr {0.5 - 0.145}] [expr {$right - 0.3}] [expr {0.5 + 0.145}]
    set top [channel C0 [expr {[ry MN2 1] + 0.8}] {CMP - NR VBR VBN VGT VBP ENB ENI NS SN CMPB CMPD X XB READY}]

    # MN2, sources on NR
    set y [lindex [geometry MN2] 1]
    gate_bar MN2 1
    track MN2 [expr {$y - 1.0}] {0 2 4 6}
    track MN2 [expr {$y + 1.0}] {1 3 5 7}
    hook NR C0 [sx MN2 0] [expr {$y - 1.0}]
    hook VBP C0 [sx MN2 1] [expr {$y + 1.0}]
    hook_gate MN2 7 1 VBR C0

    # MN1 and MNF diodes
    gate_bar MN1 1
    strap MN1 0 -1
    strip_to_gate MN1 1 1
    hook_gate MN1 1 1 VBR C0
    gate_bar MNF 1
    strap MNF 0 -1
    strap MNF 2 -1
    strip_to_gate MNF 1 1
    hook_gate MNF 1 1 VBN C0

    # MT
    strap MT 0 -1
    hook_strip MT 1 CMP C0
    hook_gate MT 1 1 VGT C0

    # CLT has its drain on the left strip, so that CMP's track ends short of
    # the CMPB drop from its gate.
    hook_strip CLT 0 CMP C0
    strap CLT 1 -1
    hook_gate CLT 1 1 CMPB C0

    # =========================================================================
    # Small NMOS and CX
    # =========================================================================

    set base [expr {$top + 0.6}]
    set right [row $x0 $base -1 {
        {I1N nfet_01v8 0.5 0.15 1} {I2N nfet_01v8 0.5 0.15 1} {PD2 nfet_01v8 1 0.5 1}
        {PD3 nfet_01v8 1 0.5 1} {PDG nfet_01v8 0.42 0.5 1} {SUO nfet_01v8 0.42 0.5 1}
        {NKD nfet_01v8 0.42 1 1}
        {SUK nfet_01v8 2.52 1 4}
        {MNS nfet_01v8 1 2 1} {SUS nfet_01v8 1.5 2 1} {NSR nfet_01v8 1.68 1 1}
        {RPD nfet_01v8 0.42 0.5 1} {RCM nfet_01v8 0.42 0.5 1} {I5N nfet_01v8 0.42 0.5 1}
        {I6N nfet_01v8 0.42 0.5 1} {I3N nfet_01v8 0.42 0.5 1} {I4N nfet_01v8 0.5 0.15 1}
        {CX nfet_01v8 7 4 2} {SNR nfet_01v8 0.42 0.5 1}}]
    rect metal1 [expr {$x0 - 1.5}] [expr {$base - 0.145}] [expr {$right - 0.3}] [expr {$base + 0.145}]
    foreach name {I1N I2N PD2 PD3 PDG SUO NKD SUK MNS SUS NSR RPD RCM I5N I6N I3N I4N CX SNR} { rail $name -1 }
    set vss_high $base
    set top [expr {$base + 2 * [half_height nfet 7]}]
    set top [channel C1 [expr {$top + 0.8}] {NS SN CMPD EN ENB CMPB X XB ENI - CMP}]
    small_devices {
        {I1N ENB  EN}   {I2N ENI   ENB}  {PD2 VBR  ENB}  {PD3 VBN  ENB}
        {PDG VGT  ENB}  {SUO NS    ENB}  {NKD NS   NS}   {MNS SN   SN}
        {SUS NS   SN}   {NSR X     NS}   {RPD X    ENB}  {RCM X    CMPD}
        {I5N CMPB CMP}  {I6N CMPD  CMPB} {I3N XB   X}    {I4N READY XB}
        {SNR SN   ENB}
    } C0 C1 -1

    # SUK, drains on VBP
    set y [lindex [geometry SUK] 1]
    foreach i {0 2 4} { strap SUK $i -1 }
    track SUK [expr {$y + 0.6}] {1 3}
    hook VBP C0 [sx SUK 3] [expr {$y + 0.6}]
    gate_bar SUK 1
    hook_gate SUK 1 1 NS C1

    # CX, a gate on X over VSS. Two fingers of 7 um keep the row's height,
    # and the drop from the second clears SU2's ENB drop from the row above.
    foreach i {0 1 2} { strap CX $i -1 }
    gate_bar CX 1
    hook_gate CX 2 1 X C1

    # VSS from the first rail up to the small NMOS
    set xv [expr {$x0 - 1.3}]
    set low [ry MN2 -1]
    m1 $xv $low [rx MN2 -1] $low
    via1 $xv $low
    m2 $xv $low $xv $vss_high
    via1 $xv $vss_high

    # =========================================================================
    # Small PMOS and start-up pull-ups
    # =========================================================================

    set base [expr {$top + 0.6 + 2 * [half_height pfet 1] + 0.3}]
    set right [row $x0 $base 1 {
        {I1P pfet_01v8 1 0.15 1} {I2P pfet_01v8 1 0.5 1} {PD1 pfet_01v8 1 0.5 1}
        {PCU pfet_01v8 0.42 0.15 1} {I5P pfet_01v8 0.42 0.5 1} {I6P pfet_01v8 0.42 0.5 1}
        {KPX pfet_01v8 0.42 0.5 1} {I4P pfet_01v8 1 0.5 1}
        {SU1 pfet_01v8 0.5 20 1} {SU2 pfet_01v8 0.5 20 1}}]
    well I1P SU2
    rect metal1 [expr {$x0 - 0.415}] [expr {$base - 0.145}] [expr {$right - 0.3}] [expr {$base + 0.145}]
    foreach name {I1P I2P PD1 PCU I5P I6P KPX I4P SU1 SU2} { rail $name 1 }
    set top [channel C2 [expr {$base + 1.0}] {ENB ENI VBP CMPB CMPD XB READY NA NS NB CMP}]
    small_devices {
        {I1P ENB  EN}   {I2P ENI   ENB}  {PD1 VBP  ENI}  {PCU CMP  ENI}
        {I5P CMPB CMP}  {I6P CMPD  CMPB} {I4P READY XB}
    } C2 C1 1

    # KPX, the keeper of X, reaches X and XB in C1 below it
    strap KPX 0 1
    hook_strip KPX 1 X C1
    hook_gate KPX 1 -1 XB C1

    # SU1 and SU2, the long pull-up pair, always on
    # Their gates are joined on metal2 along the pad row and taken down past
    # C1 to the top of CX's first strip, which is on VSS, since C1 has no
    # VSS track.
    strap SU1 0 1
    hook_strip SU1 1 NA C2
    hook_strip SU2 0 NA C2
    hook_strip SU2 1 NB C2
    lassign [gate_via SU1 1 -1] xg1 yg
    lassign [gate_via SU2 1 -1] xg2 yg
    set yc [expr {[sy CX 1] - 0.3}]
    m2 $xg1 $yg $xg2 $yg $xg2 $yc [sx CX 0] $yc
    via1 [sx CX 0] $yc
    set vdd_low $base

    # =========================================================================
    # PMOS array
    # =========================================================================

    # Rows of 1/2 um units on VBP from the bottom, one token a column on a
    # common pitch: a dot is outside the row, a dash a dummy and a bar a break
    # in the diffusion one column wide. Pairs of units share a drain strip,
    # so a single unit can only end a run of diffusion. The rows have rings
    # of their own, 0.6 um apart, which leaves room for four drain lanes in
    # each. Rows 0 and 1 are rows 4 and 3 turned about the centre, except
    # that PSN takes the place of MPS's pair and MPS's single in row 0 has
    # no partner, so MP1, MP2, MPF, MPR and MPS share the centre exactly.
    # PT is centred in row 2 with its open drain end on the break, so CMP
    # carries no dummy gate and needs one lane. Only RPU shares the row, to
    # keep CMP's lane a track away from the other net. PSN lies under PT,
    # 8.02 um right of the centre and 3.26 um down, and RPU 11.45 um right.
    set array {
        {-   MPR MPR MPR MPR MP2 MP2 MPR MPR MP1 MP1 MPR MPR MP2 MP2 MPR MPR MPS -   .   .  }
        {-   MPR MPR MPR MPR MPF MPF MPR MPR MPR MPR MP1 MP1 PSN PSN MPF MPF MPR MPR -   .  }
        {.   .   .   .   .   .   -   PT  PT  PT  PT  PT  PT  PT  |   RPU -   .   .   .   .  }
        {.   -   MPR MPR MPF MPF MPS MPS MP1 MP1 MPR MPR MPR MPR MPF MPF MPR MPR MPR MPR -  }
        {.   .   .   -   MPR MPR MP2 MP2 MPR MPR MP1 MP1 MPR MPR MP2 MP2 MPR MPR MPR MPR -  }
    }
    set drains {MP1 VBR MP2 VBP MPF VBN MPR VGT MPS IN PSN SN PT CMP RPU X}
    set lanes {-1.05 -0.35 0.35 1.05}
    set columns_wide [llength [lindex $array 0]]
    set centre [expr {($columns_wide - 1) / 2}]
    set unit_pitch 2.29
    set xm [expr {$x0 + $centre * $unit_pitch + [half_width 2 1]}]
    set pitch [expr {2 * [half_height pfet 1] + 0.6}]
    set y0 [expr {$top + 0.9 + [half_height pfet 1]}]
    set rows [llength $array]

    set index 0
    foreach tokens $array {
        set name MPA$index
        set y [expr {$y0 + $index * $pitch}]

        # runs of diffusion, each one device of the kit
        set segments {}
        set run {}
        for {set column 0} {$column <= $columns_wide} {incr column} {
            set token [expr {$column < $columns_wide ? [lindex $tokens $column] : "."}]
            if {$token in {. |}} {
                if {[llength $run]} { lappend segments $run }
                set run {}
            } else {
                lappend run $column
            }
        }

        # lanes spread out when the row has fewer nets than lanes
        set row_nets {}
        foreach token $tokens {
            if {[dict exists $drains $token] && [dict get $drains $token] ni $row_nets} {
                lappend row_nets [dict get $drains $token]
            }
        }
        set count [llength $row_nets]
        if {$count > [llength $lanes]} { error "bias: row $index has more nets than lanes" }
        set row_lanes {}
        foreach net $row_nets position [lsearch -all $row_nets *] {
            set step [expr {$count > 1 ? ([llength $lanes] - 1.0) / ($count - 1) : 0}]
            dict set row_lanes $net [lindex $lanes [expr {round($position * $step)}]]
        }

        set real {}
        set part 0
        foreach run $segments {
            set first_column [lindex $run 0]
            set last_column [lindex $run end]
            set fingers [lmap column $run { lindex $tokens $column }]
            set nf [llength $run]
            set segment ${name}_$part
            incr part
            mos $segment pfet_01v8 1 2 $nf [expr {$xm + (($first_column + $last_column) / 2.0 - $centre) * $unit_pitch}] $y
            rail $segment 1

            # strip nets, from the left strip of the first finger
            # A run with a dummy at its right end only starts on the drain,
            # so that dummy sits on VDD. RPU's dummy on X kept the DC sweeps
            # from converging.
            set devices [lsearch -all -inline -not $fingers -]
            set starts [list VDD [dict get $drains [lindex $devices 0]]]
            if {[lindex $fingers 0] ne "-" && [lindex $fingers end] eq "-"} {
                set starts [lreverse $starts]
            }
            foreach start $starts {
                set strips [list $start]
                foreach device $fingers {
                    set net [lindex $strips end]
                    if {$device ne "-"} {
                        set drain [dict get $drains $device]
                        set net [expr {$net eq "VDD" ? $drain : ($net eq $drain ? "VDD" : "")}]
                        if {$net eq ""} break
                    }
                    lappend strips $net
                }
                if {[llength $strips] == $nf + 1} break
            }
            if {[llength $strips] != $nf + 1} { error "bias: row $index has no valid strips" }
            set placed [lsearch -all -not $fingers -]
            set first [expr {[lindex $placed 0] + 1}]
            set last [expr {[lindex $placed end] + 1}]
            if {[llength $placed] != $last - $first + 1} { error "bias: row $index has a dummy inside" }
            foreach k $placed { lappend real [expr {$first_column + $k}] }

            # end dummies on their outer strip
            if {$first > 1} {
                gate_bar $segment -1 1 [expr {$first - 1}]
                strip_to_gate $segment 0 -1
            }
            if {$last < $nf} {
                gate_bar $segment -1 [expr {$last + 1}] $nf
                strip_to_gate $segment $nf -1
            }

            # VDD strips to the rail, drain strips to lanes
            for {set i 0} {$i <= $nf} {incr i} {
                set net [lindex $strips $i]
                if {$net eq "VDD"} {
                    strap $segment $i 1
                    continue
                }
                set yl [expr {$y + [dict get $row_lanes $net]}]
                via1 [sx $segment $i] $y
                set channels($name,$net) $yl
                hook $net $name [sx $segment $i] $y
                rect metal2 [expr {[sx $segment $i] - 0.185}] $y [expr {[sx $segment $i] + 0.185}] $yl
            }
        }
        set segment_first ${name}_0
        set segment_last $segment

        # VBP bars over every unit of the row, across its breaks
        set x_first [expr {$xm + ([lindex $real 0] - $centre) * $unit_pitch}]
        set x_last [expr {$xm + ([lindex $real end] - $centre) * $unit_pitch}]
        foreach side {1 -1} {
            set yp [py $segment_first $side]
            rect metal1 [expr {$x_first - 0.98}] [expr {$yp - 0.115}] [expr {$x_last + 0.98}] [expr {$yp + 0.115}]
        }
        set ring [ry $segment_first 1]
        rect metal1 [expr {$x0 - 0.415}] [expr {$ring - 0.145}] [expr {[rx $segment_last 1] + 0.115}] [expr {$ring + 0.145}]

        # VBP down to the row below at the ends of the columns both use
        if {$index > 0} {
            set common [lsort -integer [lmap column $real { expr {$column in $below_real ? $column : [continue]} }]]
            foreach column [lsort -unique [list [lindex $common 0] [lindex $common end]]] {
                set xg [expr {$xm + ($column - $centre) * $unit_pitch}]
                set yt [py $segment_first -1]
                set yb [py $below 1]
                via1 $xg $yt h
                via1 $xg $yb h
                m2 $xg $yt $xg $yb
            }
        } else {
            set xg [expr {$xm + ([lindex $real 0] - $centre) * $unit_pitch}]
            via1 $xg [py $segment_first -1] h
            hook VBP C2 $xg [py $segment_first -1]
        }

        # centroids
        foreach column $real {
            set device [lindex $tokens $column]
            dict lappend centroid_x $device [expr {($column - $centre) * $unit_pitch}]
            dict lappend centroid_y $device [expr {($index - ($rows - 1) / 2.0) * $pitch}]
        }
        set below $segment_first
        set below_real $real
        incr index
    }
    set top_row $below
    rect nwell [expr {$x0 - 0.27}] [expr {$y0 - [half_height pfet 1] - 0.27}] \
        [expr {$xm + $centre * $unit_pitch + [half_width 2 1] + 0.27}] [expr {[ry $top_row 1] + 0.27}]
    dict for {device xs} $centroid_x {
        set ys [dict get $centroid_y $device]
        puts [format "bias: %-4s %2d units, centroid %6.3f, %6.3f um from the array centre" $device [llength $xs] \
            [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}] [expr {[tcl::mathop::+ {*}$ys] / [llength $ys]}]]
    }

    # =========================================================================
    # VBP load and pull-up switch beside the array
    # =========================================================================

    # I3P, a small load at a unit's W/L, is left out of the array. It sits
    # with SUE, the pull-up's standby switch, and XBR in a short row right of
    # row 0, on row 0's VDD rail, and all three reach C2 below. The well
    # starts at the array's rings to merge with the array's well.
    set edge [expr {$xm + $centre * $unit_pitch + [half_width 2 1]}]
    set ring [ry MPA0_0 1]
    row [expr {$edge + 0.6}] $ring 1 {{I3P pfet_01v8 0.42 0.84 1} {SUE pfet_01v8 0.42 0.5 1} {XBR pfet_01v8 0.42 0.15 1}}
    rect nwell $edge [expr {[ry I3P -1] - 0.27}] [expr {[rx XBR 1] + 0.27}] [expr {$ring + 0.27}]
    foreach name {I3P SUE XBR} { rail $name 1 }
    rect metal1 [rx MPA0_0 1] [expr {$ring - 0.145}] [rx XBR 1] [expr {$ring + 0.145}]
    small_devices {
        {I3P XB   VBP}  {SUE NS    ENB   NB}  {XBR XB   ENI}
    } C2 C2 1

    # VDD up the left edge of the PMOS rows
    m1 [expr {$x0 - 0.3}] $vdd_low [expr {$x0 - 0.3}] [ry $top_row 1]

    # =========================================================================
    # Columns and ports
    # =========================================================================

    draw_channels $columns
    foreach {net ch} {EN C1 ENB C1 ENI C2 VBN C0 VBP C2 VGT C0 NR C0 READY C0 IN MPA3} {
        port_at bias $net [dict get $columns $net] $channels($ch,$net)
    }
    rail_port bias VSS [expr {[rx MT 1] - 0.6}] $low
    rail_port bias VDD [expr {$x0 - 0.3}] $vdd_low
}
