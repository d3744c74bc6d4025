v {xschem version=3.4.7 file_version=1.2
* -----------------------------------------------------------------------------
* makneuron.sym  macro symbol without EN
* -----------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* makneuron: .include the extracted core, build/extracted/makneuron.spice"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VDD dir=inout}
L 4 -100 -40 -80 -40 {}
T {VDD} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VSS dir=inout}
L 4 -100 -20 -80 -20 {}
T {VSS} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=IN dir=in}
L 4 -100 0 -80 0 {}
T {IN} -75 -6 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
L 4 100 0 80 0 {}
T {OUT} 75 -6 0 1 0.2 0.2 {}
T {@symname} -80 -90 0 0 0.25 0.25 {}
T {@name} -80 65 0 0 0.2 0.2 {}
