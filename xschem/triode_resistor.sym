v {xschem version=3.4.7 file_version=1.2
* -----------------------------------------------------------------------------
* triode_resistor.sym  Diode over triode transresistance load
* -----------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -40 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VO dir=inout}
L 4 -100 -20 -80 -20 {}
T {VO} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VGT dir=in}
L 4 -100 0 -80 0 {}
T {VGT} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
L 4 -100 20 -80 20 {}
T {VSS} -75 14 0 0 0.2 0.2 {}
T {@symname} -80 -70 0 0 0.25 0.25 {}
T {@name} -80 45 0 0 0.2 0.2 {}
