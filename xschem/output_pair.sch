v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
L 4 0 -1000 1370 -1000 {}
T {output_pair.sch} 10 -990 0 0 0.5 0.5 {}
T {Class-A output stage with Miller compensation} 10 -955 0 0 0.35 0.35 {}
T {Typed out by draw.py. Edit draw.py, not this drawing.} 10 -925 0 0 0.3 0.3 {}
L 4 0 -885 1370 -885 {}
C {devices/iopin.sym} 100 -780 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 100 -750 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 100 -720 0 0 {name=p3 lab=G1}
C {devices/opin.sym} 100 -690 0 0 {name=p4 lab=OUT}
C {devices/ipin.sym} 100 -660 0 0 {name=p5 lab=VBN}
C {devices/ipin.sym} 100 -630 0 0 {name=p6 lab=ENI}
C {devices/ipin.sym} 100 -600 0 0 {name=p7 lab=ENB}
T {Output stage} 300 -825 0 0 0.4 0.4 {layer=11}
L 4 300 -795 800 -795 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -700 0 0 {name=SW
W=20
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 420 -670 420 -650 {lab=NS}
C {devices/lab_pin.sym} 420 -650 0 0 {name=l1 sig_type=std_logic lab=NS}
N 380 -700 360 -700 {lab=ENB}
C {devices/lab_pin.sym} 360 -700 0 0 {name=l2 sig_type=std_logic lab=ENB}
N 420 -730 420 -750 {lab=VDD}
C {devices/lab_pin.sym} 420 -750 0 0 {name=l3 sig_type=std_logic lab=VDD}
N 420 -700 500 -700 {lab=VDD}
C {devices/lab_pin.sym} 500 -700 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {Standard Vt with L=0.5, to keep
the LVT M10 from leaking when off} 590 -730 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -480 0 0 {name=M10
W=100
L=1
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
N 420 -450 420 -430 {lab=OUT}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l5 sig_type=std_logic lab=OUT}
N 380 -480 360 -480 {lab=G1}
C {devices/lab_pin.sym} 360 -480 0 0 {name=l6 sig_type=std_logic lab=G1}
N 420 -510 420 -530 {lab=NS}
C {devices/lab_pin.sym} 420 -530 0 0 {name=l7 sig_type=std_logic lab=NS}
N 420 -480 500 -480 {lab=VDD}
C {devices/lab_pin.sym} 500 -480 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {LVT for swing, wide for gm at the
lowest load current} 590 -510 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -260 0 0 {name=M20
W=80
L=2
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 420 -290 420 -310 {lab=OUT}
C {devices/lab_pin.sym} 420 -310 0 0 {name=l9 sig_type=std_logic lab=OUT}
N 380 -260 360 -260 {lab=VBN}
C {devices/lab_pin.sym} 360 -260 0 0 {name=l10 sig_type=std_logic lab=VBN}
N 420 -230 420 -210 {lab=VSS}
C {devices/lab_pin.sym} 420 -210 0 0 {name=l11 sig_type=std_logic lab=VSS}
N 420 -260 500 -260 {lab=VSS}
C {devices/lab_pin.sym} 500 -260 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {Class-A sink. 10x bias unit (about
10 uA) keeps M10 above 16 uA} 590 -290 0 0 0.25 0.25 {}
T {Power-down} 300 -165 0 0 0.4 0.4 {layer=11}
L 4 300 -135 800 -135 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -40 0 0 {name=PU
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
N 420 -10 420 10 {lab=G1}
C {devices/lab_pin.sym} 420 10 0 0 {name=l13 sig_type=std_logic lab=G1}
N 380 -40 360 -40 {lab=ENI}
C {devices/lab_pin.sym} 360 -40 0 0 {name=l14 sig_type=std_logic lab=ENI}
N 420 -70 420 -90 {lab=VDD}
C {devices/lab_pin.sym} 420 -90 0 0 {name=l15 sig_type=std_logic lab=VDD}
N 420 -40 500 -40 {lab=VDD}
C {devices/lab_pin.sym} 500 -40 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {Pulls G1 to VDD when off} 590 -70 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 180 0 0 {name=CL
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
model=nfet_01v8
spiceprefix=X}
N 420 150 420 130 {lab=OUT}
C {devices/lab_pin.sym} 420 130 0 0 {name=l17 sig_type=std_logic lab=OUT}
N 380 180 360 180 {lab=ENB}
C {devices/lab_pin.sym} 360 180 0 0 {name=l18 sig_type=std_logic lab=ENB}
N 420 210 420 230 {lab=VSS}
C {devices/lab_pin.sym} 420 230 0 0 {name=l19 sig_type=std_logic lab=VSS}
N 420 180 500 180 {lab=VSS}
C {devices/lab_pin.sym} 500 180 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {Clamps OUT to VSS when off} 590 150 0 0 0.25 0.25 {}
T {Compensation} 860 -825 0 0 0.4 0.4 {layer=11}
L 4 860 -795 1360 -795 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 -700 0 0 {name=CC
W=27
L=27
MF=1
model=cap_mim_m3_1
spiceprefix=X}
N 960 -730 960 -750 {lab=G1}
C {devices/lab_pin.sym} 960 -750 0 0 {name=l21 sig_type=std_logic lab=G1}
N 960 -670 960 -650 {lab=NZ}
C {devices/lab_pin.sym} 960 -650 0 0 {name=l22 sig_type=std_logic lab=NZ}
T {Miller cap, about 1.5 pF} 1150 -730 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 960 -480 2 0 {name=RZ
W=0.35
L=10
model=res_high_po
spiceprefix=X
mult=1}
N 960 -510 960 -530 {lab=NZ}
C {devices/lab_pin.sym} 960 -530 0 0 {name=l23 sig_type=std_logic lab=NZ}
N 960 -450 960 -430 {lab=OUT}
C {devices/lab_pin.sym} 960 -430 0 0 {name=l24 sig_type=std_logic lab=OUT}
N 980 -480 1060 -480 {lab=VSS}
C {devices/lab_pin.sym} 1060 -480 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {About 10 kOhm, LHP zero on the
output pole} 1150 -510 0 0 0.25 0.25 {}
