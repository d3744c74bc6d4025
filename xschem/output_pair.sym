v {xschem version=3.4.7 file_version=1.2
* -----------------------------------------------------------------------------
* output_pair.sym  Class-A output stage with Miller compensation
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
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VDD dir=inout}
L 4 -100 -60 -80 -60 {}
T {VDD} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VSS dir=inout}
L 4 -100 -40 -80 -40 {}
T {VSS} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=G1 dir=in}
L 4 -100 -20 -80 -20 {}
T {G1} -75 -26 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
L 4 100 0 80 0 {}
T {OUT} 75 -6 0 1 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VBN dir=in}
L 4 -100 20 -80 20 {}
T {VBN} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=READY dir=in}
L 4 -100 40 -80 40 {}
T {READY} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=ENB dir=in}
L 4 -100 60 -80 60 {}
T {ENB} -75 54 0 0 0.2 0.2 {}
T {@symname} -80 -110 0 0 0.25 0.25 {}
T {@name} -80 85 0 0 0.2 0.2 {}
