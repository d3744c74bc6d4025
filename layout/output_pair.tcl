# -----------------------------------------------------------------------------
# output_pair.tcl  output device, sink, switches and Miller capacitor
# -----------------------------------------------------------------------------

# M20 sits under M10 and the clamp under the switch, so the PMOS row and the
# NMOS row share their width. RZ is folded beside Cc with both ends at its foot.
proc output_pair {} {
    load output_pair

    # class-A sink
    mos M20 nfet_01v8 4 2 4 7.02 2.785
    rail M20 -1
    foreach i {0 2 4} { strap M20 $i -1 }
    gate_bar M20 1
    track M20 3.585 {1 3}
    lassign [gate_via M20 1 1] x y
    via2 $x $y
    port_at output_pair VBN $x $y

    # clamp, its ring joined to the sink's rail
    mos CL nfet_01v8 1 0.5 1 16.79 3.835
    rail CL 1
    strap CL 1 1
    m1 [rx CL -1] [ry CL 1] 15.2 [ry CL 1] 15.2 [ry M20 -1] [rx M20 1] [ry M20 -1]
    via1 [sx CL 0] 3.585

    # output device, enable switch and pull-up
    set y 12.4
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

    # OUT up from the sink to the drains of M10
    set yo [expr {$y - 3.0}]
    track M10 $yo {1 3 5 7 9}
    foreach i {1 3} { m2 [sx M20 $i] 3.585 [sx M20 $i] $yo }

    # NS from the switch to the sources of M10
    set yn [expr {$y + 1.53}]
    track M10 $yn {0 2 4 6 8 10}
    via1 [sx SW 1] $yn
    via1 [sx SW 3] $yn
    m2 [sx M10 10] $yn [sx SW 3] $yn

    # G1 on the top gate pads and the pull-up
    gate_bar M10 1
    gate_via M10 10 1
    via1 [sx PU 1] $y
    m2 [sx PU 1] $y [sx PU 1] [py M10 1] [gx M10 10] [py M10 1]
    set xg [gx M10 10]
    set yg [py M10 1]
    via23 $xg $yg

    # ENB to the switch and the clamp on metal3
    gate_bar SW -1
    lassign [gate_via SW 1 -1] xe ye
    via2 $xe $ye
    lassign [gate_via CL 1 -1] xc yc
    via2 $xc $yc
    m3 $xe $ye $xc $ye $xc $yc
    port_at output_pair ENB $xe $ye

    # READY to the pull-up
    lassign [gate_via PU 1 -1] x y
    via2 $x $y
    port_at output_pair READY $x $y

    # Miller capacitor and zero resistor
    set xr 24.0
    set yr 10.0
    set xm 39.5
    set ym 12.5
    units internal
    box values 0 0 0 0
    set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 25 l 25]
    # The snake's bend is not counted in full, so two legs of 14.02 um extract
    # as 24.01 um.
    units internal
    box values 0 0 0 0
    set res [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 l 14.02 nx 2 snake 1 guard 1]
    units microns
    getcell $cap child 0 0 parent $xm $ym
    identify CC
    getcell $res child 0 0 parent $xr $yr
    identify RZ

    # The snake leaves its end contacts bare, so li and metal1 are added here.
    foreach side {-1 1} {
        set x [expr {$xr + $side * 0.415}]
        rect locali [expr {$x - 0.175}] [expr {$yr - 7.01}] [expr {$x + 0.175}] [expr {$yr - 4.85}]
    }
    set xa [expr {$xr - 0.415}]
    set xb [expr {$xr + 0.415}]

    # OUT end to the sink, the clamp and the top level
    mcon $xa 3.585
    via1 $xa 3.585
    via2 $xa 3.585
    m2 [sx M20 3] 3.585 $xa 3.585
    port_at output_pair OUT $xa 3.585

    # NZ end to the bottom plate
    mcon $xb 4.585
    via1 $xb 4.585
    via2 $xb 4.585
    m3 $xb 4.585 [expr {$xm - 13.2}] 4.585

    # G1 to the top plate, which the top level takes up to the follower
    m4 $xg $yg [expr {$xm - 12.0}] $yg
    port_at output_pair G1 [expr {$xm + 6.0}] [expr {$ym + 11.5}]

    # supplies
    rail_port output_pair VSS [expr {[rx M20 -1] + 0.5}] [ry M20 -1]
    rail_port output_pair VDD 3.5 [ry M10 1]
}
