v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
L 4 0 -1000 1370 -1000 {}
T {follower_pair.sch} 10 -990 0 0 0.5 0.5 {}
T {Input pair and mirror load of the first stage} 10 -955 0 0 0.35 0.35 {}
T {Typed out by draw.py. Edit draw.py, not this drawing.} 10 -925 0 0 0.3 0.3 {}
L 4 0 -885 1370 -885 {}
C {devices/iopin.sym} 100 -780 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 100 -750 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 100 -720 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} 100 -690 0 0 {name=p4 lab=INN}
C {devices/opin.sym} 100 -660 0 0 {name=p5 lab=G1}
C {devices/ipin.sym} 100 -630 0 0 {name=p6 lab=VBN}
T {Mirror load} 300 -825 0 0 0.4 0.4 {layer=11}
L 4 300 -795 1360 -795 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -700 0 0 {name=LA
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
N 420 -670 420 -650 {lab=ND}
C {devices/lab_pin.sym} 420 -650 0 0 {name=l1 sig_type=std_logic lab=ND}
N 380 -700 360 -700 {lab=ND}
C {devices/lab_pin.sym} 360 -700 0 0 {name=l2 sig_type=std_logic lab=ND}
N 420 -730 420 -750 {lab=VDD}
C {devices/lab_pin.sym} 420 -750 0 0 {name=l3 sig_type=std_logic lab=VDD}
N 420 -700 500 -700 {lab=VDD}
C {devices/lab_pin.sym} 500 -700 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {LVT for input range. W*L=40
because LVT PMOS matches 2x worse} 590 -730 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -700 0 0 {name=LB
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
N 980 -670 980 -650 {lab=G1}
C {devices/lab_pin.sym} 980 -650 0 0 {name=l5 sig_type=std_logic lab=G1}
N 940 -700 920 -700 {lab=ND}
C {devices/lab_pin.sym} 920 -700 0 0 {name=l6 sig_type=std_logic lab=ND}
N 980 -730 980 -750 {lab=VDD}
C {devices/lab_pin.sym} 980 -750 0 0 {name=l7 sig_type=std_logic lab=VDD}
N 980 -700 1060 -700 {lab=VDD}
C {devices/lab_pin.sym} 1060 -700 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {Matched to LA} 1150 -730 0 0 0.25 0.25 {}
T {Input pair} 300 -605 0 0 0.4 0.4 {layer=11}
L 4 300 -575 1360 -575 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -480 0 0 {name=MA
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
N 420 -510 420 -530 {lab=ND}
C {devices/lab_pin.sym} 420 -530 0 0 {name=l9 sig_type=std_logic lab=ND}
N 380 -480 360 -480 {lab=INN}
C {devices/lab_pin.sym} 360 -480 0 0 {name=l10 sig_type=std_logic lab=INN}
N 420 -450 420 -430 {lab=NT}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l11 sig_type=std_logic lab=NT}
N 420 -480 500 -480 {lab=VSS}
C {devices/lab_pin.sym} 500 -480 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {Weak inversion, W*L=10 for offset.
INN on the diode side} 590 -510 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 -480 0 0 {name=MB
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
N 980 -510 980 -530 {lab=G1}
C {devices/lab_pin.sym} 980 -530 0 0 {name=l13 sig_type=std_logic lab=G1}
N 940 -480 920 -480 {lab=INP}
C {devices/lab_pin.sym} 920 -480 0 0 {name=l14 sig_type=std_logic lab=INP}
N 980 -450 980 -430 {lab=NT}
C {devices/lab_pin.sym} 980 -430 0 0 {name=l15 sig_type=std_logic lab=NT}
N 980 -480 1060 -480 {lab=VSS}
C {devices/lab_pin.sym} 1060 -480 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {Matched to MA} 1150 -510 0 0 0.25 0.25 {}
T {Tail} 300 -385 0 0 0.4 0.4 {layer=11}
L 4 300 -355 800 -355 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -260 0 0 {name=T
W=32
L=2
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 420 -290 420 -310 {lab=NT}
C {devices/lab_pin.sym} 420 -310 0 0 {name=l17 sig_type=std_logic lab=NT}
N 380 -260 360 -260 {lab=VBN}
C {devices/lab_pin.sym} 360 -260 0 0 {name=l18 sig_type=std_logic lab=VBN}
N 420 -230 420 -210 {lab=VSS}
C {devices/lab_pin.sym} 420 -210 0 0 {name=l19 sig_type=std_logic lab=VSS}
N 420 -260 500 -260 {lab=VSS}
C {devices/lab_pin.sym} 500 -260 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {4x bias unit (about 4 uA), weak
inversion for low Vdsat} 590 -290 0 0 0.25 0.25 {}
