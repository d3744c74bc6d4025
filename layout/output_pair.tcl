# -----------------------------------------------------------------------------
# output_pair.tcl  output device, sink, switches and Miller capacitor
# -----------------------------------------------------------------------------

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
