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
