v {xschem version=3.4.7 file_version=1.2
* -----------------------------------------------------------------------------
* bias.sym  Self-biased reference with start-up and enable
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
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=VDD dir=inout}
L 4 -100 -80 -80 -80 {}
T {VDD} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VSS dir=inout}
L 4 -100 -60 -80 -60 {}
T {VSS} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=EN dir=in}
L 4 -100 -40 -80 -40 {}
T {EN} -75 -46 0 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=VBN dir=out}
L 4 100 -20 80 -20 {}
T {VBN} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=VGT dir=out}
L 4 100 0 80 0 {}
T {VGT} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=ENB dir=out}
L 4 100 20 80 20 {}
T {ENB} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=ENI dir=out}
L 4 100 40 80 40 {}
T {ENI} 75 34 0 1 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=NR dir=inout}
L 4 -100 60 -80 60 {}
T {NR} -75 54 0 0 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=IN dir=out}
L 4 100 80 80 80 {}
T {IN} 75 74 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=READY dir=out}
L 4 100 60 80 60 {}
T {READY} 75 54 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=VBP dir=out}
L 4 80 -40 100 -40 {}
T {VBP} 75 -46 0 1 0.2 0.2 {}
T {@symname} -80 -130 0 0 0.25 0.25 {}
T {@name} -80 105 0 0 0.2 0.2 {}
