# -----------------------------------------------------------------------------
# lef.tcl  LEF abstract of the makneuron core
# -----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
cd $here
set out [file normalize ../build/lef]
file mkdir $out

units microns
load makneuron
select top cell

# pins in the subcircuit's order
set index 0
foreach {name class use} {
    VDD  inout  power
    VSS  inout  ground
    IN   input  analog
    EN   input  signal
    OUT  output analog
} {
    port $name index [incr index]
    port $name class $class
    port $name use $use
}

# The core has no metal5, so -hide leaves that layer open. Metal5 is
# obstructed over Cc as well, to keep chip routes off its top plate (G1).
# The kit's technology file locks the obstruction layers against painting.
expand
select cell xoutput_pair/CC
box values {*}[select bbox]
tech unlock obsm5
paint obsm5
select top cell

lef write $out/makneuron.lef -hide
quit -noprompt
