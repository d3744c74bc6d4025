v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
L 4 0 -760 1040 -760 {}
T {follower_pair.sch} 10 -750 0 0 0.5 0.5 {}
T {Input pair and mirror load of the first stage} 10 -715 0 0 0.35 0.35 {}
L 4 0 -675 1040 -675 {}
N 100 -560 420 -560 {lab=VDD}
N 420 -560 500 -560 {lab=VDD}
N 500 -560 700 -560 {lab=VDD}
N 700 -560 780 -560 {lab=VDD}
N 500 -490 500 -560 {lab=VDD}
N 500 -460 420 -460 {lab=VDD}
N 420 -460 420 -560 {lab=VDD}
N 700 -490 700 -560 {lab=VDD}
N 700 -460 780 -460 {lab=VDD}
N 780 -460 780 -560 {lab=VDD}
N 540 -460 600 -460 {lab=ND}
N 600 -460 660 -460 {lab=ND}
N 500 -430 500 -400 {lab=ND}
N 500 -400 600 -400 {lab=ND}
N 600 -400 600 -460 {lab=ND}
N 500 -400 500 -340 {lab=ND}
N 500 -340 500 -290 {lab=ND}
N 700 -430 700 -400 {lab=G1}
N 700 -400 700 -290 {lab=G1}
N 700 -400 880 -400 {lab=G1}
N 100 -260 460 -260 {lab=INN}
N 740 -260 880 -260 {lab=INP}
N 500 -230 500 -180 {lab=NT}
N 500 -180 500 -130 {lab=NT}
N 700 -230 700 -180 {lab=NT}
N 700 -180 540 -180 {lab=NT}
N 540 -180 500 -180 {lab=NT}
N 100 -100 460 -100 {lab=VBN}
N 500 -260 600 -260 {lab=VSS}
N 600 -260 700 -260 {lab=VSS}
N 600 -260 600 -100 {lab=VSS}
N 600 -100 600 -20 {lab=VSS}
N 500 -100 600 -100 {lab=VSS}
N 500 -70 500 -20 {lab=VSS}
N 100 -20 500 -20 {lab=VSS}
N 500 -20 600 -20 {lab=VSS}
C {devices/iopin.sym} 100 -560 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 100 -20 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 880 -260 0 1 {name=p3 lab=INP}
C {devices/ipin.sym} 100 -260 0 0 {name=p4 lab=INN}
C {devices/opin.sym} 880 -400 0 0 {name=p5 lab=G1}
C {devices/ipin.sym} 100 -100 0 0 {name=p6 lab=VBN}
C {devices/lab_wire.sym} 500 -340 0 0 {name=l1 sig_type=std_logic lab=ND}
C {devices/lab_wire.sym} 540 -180 0 0 {name=l2 sig_type=std_logic lab=NT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -460 0 1 {name=LA
W=10
L=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
T {LVT for input range. W*L = 40,
since LVT PMOS match 2x worse} 180 -495 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 -460 0 0 {name=LB
W=10
L=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
T {Matched to LA} 800 -495 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 -260 0 0 {name=MA
W=10
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
T {Weak inversion, W*L = 10 for
offset. INN on the diode side} 180 -330 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 -260 0 1 {name=MB
W=10
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
T {Matched to MA} 770 -330 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 -100 0 0 {name=T
W=16
L=2
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
T {Two bias units (about 3 uA),
weak inversion for a low Vdsat} 620 -135 0 0 0.25 0.25 {}
