v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
L 4 0 -660 900 -660 {}
T {triode_resistor.sch} 10 -650 0 0 0.5 0.5 {}
T {Diode over triode transresistance load} 10 -615 0 0 0.35 0.35 {}
L 4 0 -575 900 -575 {}
N 100 -480 420 -480 {lab=VO}
N 420 -480 500 -480 {lab=VO}
N 500 -480 500 -430 {lab=VO}
N 420 -480 420 -400 {lab=VO}
N 420 -400 460 -400 {lab=VO}
N 500 -370 500 -340 {lab=NX}
N 500 -340 500 -310 {lab=NX}
N 100 -280 460 -280 {lab=VGT}
N 500 -400 580 -400 {lab=VSS}
N 580 -400 580 -280 {lab=VSS}
N 500 -280 580 -280 {lab=VSS}
N 580 -280 580 -180 {lab=VSS}
N 500 -250 500 -180 {lab=VSS}
N 100 -180 500 -180 {lab=VSS}
N 500 -180 580 -180 {lab=VSS}
C {devices/iopin.sym} 100 -480 0 1 {name=p1 lab=VO}
C {devices/ipin.sym} 100 -280 0 0 {name=p2 lab=VGT}
C {devices/iopin.sym} 100 -180 0 1 {name=p3 lab=VSS}
C {devices/lab_wire.sym} 500 -340 0 0 {name=l1 sig_type=std_logic lab=NX}
C {sky130_fd_pr/nfet_01v8.sym} 480 -400 0 0 {name=M3
W=1
L=4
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
expansion of M4 and sets the VO level} 600 -435 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 -280 0 0 {name=M4
W=1.4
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
T {Triode with its gate on VGT. 1.4/20
against the 0.5/20 replica puts
I/Isat near 0.74 at 2 uA (tt)} 600 -315 0 0 0.25 0.25 {}
