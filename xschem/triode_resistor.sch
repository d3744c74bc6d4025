v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
L 4 0 -600 1340 -600 {}
T {triode_resistor.sch} 10 -590 0 0 0.5 0.5 {}
T {Diode over triode load with its unit-device reference} 10 -555 0 0 0.35 0.35 {}
L 4 0 -515 1340 -515 {}
N 100 -440 480 -440 {lab=VO}
N 480 -440 480 -410 {lab=VO}
N 480 -440 560 -440 {lab=VO}
N 560 -440 560 -380 {lab=VO}
N 560 -380 520 -380 {lab=VO}
N 480 -350 480 -310 {lab=NX}
N 480 -310 480 -270 {lab=NX}
N 520 -240 620 -240 {lab=VGT}
N 620 -240 660 -240 {lab=VGT}
N 700 -270 700 -300 {lab=VGT}
N 700 -300 620 -300 {lab=VGT}
N 620 -300 620 -240 {lab=VGT}
N 700 -300 860 -300 {lab=VGT}
N 860 -300 960 -300 {lab=VGT}
N 960 -300 960 -240 {lab=VGT}
N 960 -240 980 -240 {lab=VGT}
N 860 -300 860 -380 {lab=VGT}
N 1020 -270 1020 -330 {lab=NR}
N 1020 -330 1200 -330 {lab=NR}
N 480 -380 400 -380 {lab=VSS}
N 400 -380 400 -240 {lab=VSS}
N 480 -240 400 -240 {lab=VSS}
N 400 -240 400 -120 {lab=VSS}
N 480 -210 480 -120 {lab=VSS}
N 700 -210 700 -120 {lab=VSS}
N 700 -240 780 -240 {lab=VSS}
N 780 -240 780 -120 {lab=VSS}
N 1020 -210 1020 -120 {lab=VSS}
N 1020 -240 1100 -240 {lab=VSS}
N 1100 -240 1100 -120 {lab=VSS}
N 100 -120 400 -120 {lab=VSS}
N 400 -120 480 -120 {lab=VSS}
N 480 -120 700 -120 {lab=VSS}
N 700 -120 780 -120 {lab=VSS}
N 780 -120 1020 -120 {lab=VSS}
N 1020 -120 1100 -120 {lab=VSS}
C {devices/iopin.sym} 100 -440 0 1 {name=p1 lab=VO}
C {devices/iopin.sym} 860 -380 0 0 {name=p2 lab=VGT}
C {devices/iopin.sym} 1200 -330 0 0 {name=p3 lab=NR}
C {devices/iopin.sym} 100 -120 0 1 {name=p4 lab=VSS}
C {devices/lab_wire.sym} 480 -310 0 0 {name=l1 sig_type=std_logic lab=NX}
C {sky130_fd_pr/nfet_01v8.sym} 500 -380 0 1 {name=M3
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
T {Saturated diode. Its Vgs compression,
with body effect, offsets the triode
expansion of M4 and sets the VO level} 110 -415 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -240 0 1 {name=M4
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
T {Triode, three 0.5/20 units
against five in MR, so I/Isat4
near 0.60 at 2 uA (tt)} 110 -275 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 -240 0 0 {name=MR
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
T {Replica diode, five 0.5/20
units on 7.5 uA from MPR, so
VGT settles five times as
fast at the same overdrive} 795 -285 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -240 0 0 {name=MRT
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
T {Five units in triode as the
reference resistor, so the
replica current scales with
the unit's own specific current} 1120 -285 0 0 0.25 0.25 {}
