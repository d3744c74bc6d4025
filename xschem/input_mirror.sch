v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
L 4 0 -1000 2490 -1000 {}
T {input_mirror.sch} 10 -990 0 0 0.5 0.5 {}
T {Switched 1:1 input current mirror} 10 -955 0 0 0.35 0.35 {}
T {Typed out by draw.py. Edit draw.py, not this drawing.} 10 -925 0 0 0.3 0.3 {}
L 4 0 -885 2490 -885 {}
C {devices/iopin.sym} 100 -780 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 100 -750 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 100 -720 0 0 {name=p3 lab=IN}
C {devices/opin.sym} 100 -690 0 0 {name=p4 lab=VO}
C {devices/ipin.sym} 100 -660 0 0 {name=p5 lab=ENI}
T {PMOS turnaround} 860 -825 0 0 0.4 0.4 {layer=11}
L 4 860 -795 2480 -795 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 -700 0 0 {name=M5
W=8
L=2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 980 -670 980 -650 {lab=NP}
C {devices/lab_pin.sym} 980 -650 0 0 {name=l1 sig_type=std_logic lab=NP}
N 940 -700 920 -700 {lab=NP}
C {devices/lab_pin.sym} 920 -700 0 0 {name=l2 sig_type=std_logic lab=NP}
N 980 -730 980 -750 {lab=VDD}
C {devices/lab_pin.sym} 980 -750 0 0 {name=l3 sig_type=std_logic lab=VDD}
N 980 -700 1060 -700 {lab=VDD}
C {devices/lab_pin.sym} 1060 -700 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {1:1 with M6, L=2 for copy accuracy} 1150 -730 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 -700 0 0 {name=M6
W=8
L=2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 1540 -670 1540 -650 {lab=VO}
C {devices/lab_pin.sym} 1540 -650 0 0 {name=l5 sig_type=std_logic lab=VO}
N 1500 -700 1480 -700 {lab=NP}
C {devices/lab_pin.sym} 1480 -700 0 0 {name=l6 sig_type=std_logic lab=NP}
N 1540 -730 1540 -750 {lab=VDD}
C {devices/lab_pin.sym} 1540 -750 0 0 {name=l7 sig_type=std_logic lab=VDD}
N 1540 -700 1620 -700 {lab=VDD}
C {devices/lab_pin.sym} 1620 -700 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {1:1 with M5, L=2 for copy accuracy} 1710 -730 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -700 0 0 {name=PK
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 2100 -670 2100 -650 {lab=NP}
C {devices/lab_pin.sym} 2100 -650 0 0 {name=l9 sig_type=std_logic lab=NP}
N 2060 -700 2040 -700 {lab=ENI}
C {devices/lab_pin.sym} 2040 -700 0 0 {name=l10 sig_type=std_logic lab=ENI}
N 2100 -730 2100 -750 {lab=VDD}
C {devices/lab_pin.sym} 2100 -750 0 0 {name=l11 sig_type=std_logic lab=VDD}
N 2100 -700 2180 -700 {lab=VDD}
C {devices/lab_pin.sym} 2180 -700 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {Parks NP at VDD while ENI is low} 2270 -730 0 0 0.25 0.25 {}
T {Enable switch} 860 -605 0 0 0.4 0.4 {layer=11}
L 4 860 -575 1360 -575 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 -480 0 0 {name=SW
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 980 -510 980 -530 {lab=NP}
C {devices/lab_pin.sym} 980 -530 0 0 {name=l13 sig_type=std_logic lab=NP}
N 940 -480 920 -480 {lab=ENI}
C {devices/lab_pin.sym} 920 -480 0 0 {name=l14 sig_type=std_logic lab=ENI}
N 980 -450 980 -430 {lab=ND}
C {devices/lab_pin.sym} 980 -430 0 0 {name=l15 sig_type=std_logic lab=ND}
N 980 -480 1060 -480 {lab=VSS}
C {devices/lab_pin.sym} 1060 -480 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {Opens with ENI low, so a running
synapse array draws nothing from
VDD} 1150 -510 0 0 0.25 0.25 {}
T {NMOS input pair} 300 -385 0 0 0.4 0.4 {layer=11}
L 4 300 -355 1360 -355 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -260 0 0 {name=M1
W=4
L=2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 420 -290 420 -310 {lab=IN}
C {devices/lab_pin.sym} 420 -310 0 0 {name=l17 sig_type=std_logic lab=IN}
N 380 -260 360 -260 {lab=IN}
C {devices/lab_pin.sym} 360 -260 0 0 {name=l18 sig_type=std_logic lab=IN}
N 420 -230 420 -210 {lab=VSS}
C {devices/lab_pin.sym} 420 -210 0 0 {name=l19 sig_type=std_logic lab=VSS}
N 420 -260 500 -260 {lab=VSS}
C {devices/lab_pin.sym} 500 -260 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {L=2 keeps copy error from VO swing
under 1%. Stays a diode when off
to keep IN defined} 590 -290 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 -260 0 0 {name=M2
W=4
L=2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 980 -290 980 -310 {lab=ND}
C {devices/lab_pin.sym} 980 -310 0 0 {name=l21 sig_type=std_logic lab=ND}
N 940 -260 920 -260 {lab=IN}
C {devices/lab_pin.sym} 920 -260 0 0 {name=l22 sig_type=std_logic lab=IN}
N 980 -230 980 -210 {lab=VSS}
C {devices/lab_pin.sym} 980 -210 0 0 {name=l23 sig_type=std_logic lab=VSS}
N 980 -260 1060 -260 {lab=VSS}
C {devices/lab_pin.sym} 1060 -260 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {1:1 with M1, L=2} 1150 -290 0 0 0.25 0.25 {}
