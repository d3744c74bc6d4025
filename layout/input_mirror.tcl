# -----------------------------------------------------------------------------
# input_mirror.tcl  NMOS and PMOS input mirrors with their switches
# -----------------------------------------------------------------------------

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

    # READY to both switch gates
    m1 [gx SW 1] [py SW 1] [gx PK 1] [py PK -1]
    via1 [gx SW 1] 4.8
    via2 [gx SW 1] 4.8
    port_at input_mirror READY [gx SW 1] 4.8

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
