v {xschem version=3.4.7 file_version=1.2
* -----------------------------------------------------------------------------
* triode_resistor.sym  Diode over triode load with its unit-device reference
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
L 4 -80 -50 80 -50 {}
L 4 80 -50 80 50 {}
L 4 80 50 -80 50 {}
L 4 -80 50 -80 -50 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VO dir=inout}
L 4 -100 -30 -80 -30 {}
T {VO} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=VGT dir=inout}
L 4 -100 -10 -80 -10 {}
T {VGT} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=NR dir=inout}
L 4 -100 10 -80 10 {}
T {NR} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=VSS dir=inout}
L 4 -100 30 -80 30 {}
T {VSS} -75 24 0 0 0.2 0.2 {}
T {@symname} -80 -80 0 0 0.25 0.25 {}
T {@name} -80 55 0 0 0.2 0.2 {}
