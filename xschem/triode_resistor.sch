v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
L 4 0 -1000 1370 -1000 {}
T {triode_resistor.sch} 10 -990 0 0 0.5 0.5 {}
T {Diode over triode load with its unit-device reference} 10 -955 0 0 0.35 0.35 {}
T {Typed out by draw.py. Edit draw.py, not this drawing.} 10 -925 0 0 0.3 0.3 {}
L 4 0 -885 1370 -885 {}
C {devices/iopin.sym} 100 -780 0 0 {name=p1 lab=VO}
C {devices/iopin.sym} 100 -750 0 0 {name=p2 lab=VGT}
C {devices/iopin.sym} 100 -720 0 0 {name=p3 lab=NR}
C {devices/iopin.sym} 100 -690 0 0 {name=p4 lab=VSS}
T {Load stack} 300 -825 0 0 0.4 0.4 {layer=11}
L 4 300 -795 800 -795 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -700 0 0 {name=M3
W=1
L=6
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
N 420 -730 420 -750 {lab=VO}
C {devices/lab_pin.sym} 420 -750 0 0 {name=l1 sig_type=std_logic lab=VO}
N 380 -700 360 -700 {lab=VO}
C {devices/lab_pin.sym} 360 -700 0 0 {name=l2 sig_type=std_logic lab=VO}
N 420 -670 420 -650 {lab=NX}
C {devices/lab_pin.sym} 420 -650 0 0 {name=l3 sig_type=std_logic lab=NX}
N 420 -700 500 -700 {lab=VSS}
C {devices/lab_pin.sym} 500 -700 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {Saturated diode. Its Vgs
compression (with body effect)
offsets the triode expansion of M4
and sets the VO level} 590 -730 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -480 0 0 {name=M4
W=1.5
L=20
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 420 -510 420 -530 {lab=NX}
C {devices/lab_pin.sym} 420 -530 0 0 {name=l5 sig_type=std_logic lab=NX}
N 380 -480 360 -480 {lab=VGT}
C {devices/lab_pin.sym} 360 -480 0 0 {name=l6 sig_type=std_logic lab=VGT}
N 420 -450 420 -430 {lab=VSS}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l7 sig_type=std_logic lab=VSS}
N 420 -480 500 -480 {lab=VSS}
C {devices/lab_pin.sym} 500 -480 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {Triode, three 0.5/20 units against
one in MR, so I/Isat4 near 0.61 at
2 uA (tt)} 590 -510 0 0 0.25 0.25 {}
T {Reference units} 860 -825 0 0 0.4 0.4 {layer=11}
L 4 860 -795 1360 -795 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 -700 0 0 {name=MR
W=0.5
L=20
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
N 980 -730 980 -750 {lab=VGT}
C {devices/lab_pin.sym} 980 -750 0 0 {name=l9 sig_type=std_logic lab=VGT}
N 940 -700 920 -700 {lab=VGT}
C {devices/lab_pin.sym} 920 -700 0 0 {name=l10 sig_type=std_logic lab=VGT}
N 980 -670 980 -650 {lab=VSS}
C {devices/lab_pin.sym} 980 -650 0 0 {name=l11 sig_type=std_logic lab=VSS}
N 980 -700 1060 -700 {lab=VSS}
C {devices/lab_pin.sym} 1060 -700 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {Replica diode, one unit. Sets VGT
at Vt plus about 0.7 V} 1150 -730 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 -480 0 0 {name=MRT
W=2.5
L=20
nf=5
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 980 -510 980 -530 {lab=NR}
C {devices/lab_pin.sym} 980 -530 0 0 {name=l13 sig_type=std_logic lab=NR}
N 940 -480 920 -480 {lab=VGT}
C {devices/lab_pin.sym} 920 -480 0 0 {name=l14 sig_type=std_logic lab=VGT}
N 980 -450 980 -430 {lab=VSS}
C {devices/lab_pin.sym} 980 -430 0 0 {name=l15 sig_type=std_logic lab=VSS}
N 980 -480 1060 -480 {lab=VSS}
C {devices/lab_pin.sym} 1060 -480 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {Five units in triode as the
reference resistor, so the replica
current scales with the unit's own
specific current} 1150 -510 0 0 0.25 0.25 {}
T {Estimated wire loads} 300 -385 0 0 0.4 0.4 {layer=11}
L 4 300 -355 800 -355 {}
C {devices/capa.sym} 400 -260 0 0 {name=C1
m=1
value=5f}
N 400 -290 400 -310 {lab=VO}
C {devices/lab_pin.sym} 400 -310 0 0 {name=l17 sig_type=std_logic lab=VO}
N 400 -230 400 -210 {lab=VSS}
C {devices/lab_pin.sym} 400 -210 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 680 -260 0 0 {name=C2
m=1
value=5f}
N 680 -290 680 -310 {lab=VGT}
C {devices/lab_pin.sym} 680 -310 0 0 {name=l19 sig_type=std_logic lab=VGT}
N 680 -230 680 -210 {lab=VSS}
C {devices/lab_pin.sym} 680 -210 0 0 {name=l20 sig_type=std_logic lab=VSS}
