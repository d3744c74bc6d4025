v {xschem version=3.4.7 file_version=1.2
* -----------------------------------------------------------------------------
* bias.sym  Beta-multiplier bias with start-up and enable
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
B 5 -102.5 -22.5 -97.5 -17.5 {name=EN dir=in}
L 4 -100 -20 -80 -20 {}
T {EN} -75 -26 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=VBN dir=out}
L 4 100 0 80 0 {}
T {VBN} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=VGT dir=out}
L 4 100 20 80 20 {}
T {VGT} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=ENB dir=out}
L 4 100 40 80 40 {}
T {ENB} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=ENI dir=out}
L 4 100 60 80 60 {}
T {ENI} 75 54 0 1 0.2 0.2 {}
T {@symname} -80 -110 0 0 0.25 0.25 {}
T {@name} -80 85 0 0 0.2 0.2 {}
