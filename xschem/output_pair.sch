v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
L 4 0 -900 1300 -900 {}
T {output_pair.sch} 10 -890 0 0 0.5 0.5 {}
T {Class-A output stage with Miller compensation} 10 -855 0 0 0.35 0.35 {}
L 4 0 -815 1300 -815 {}
N 100 -700 300 -700 {lab=VDD}
N 300 -700 380 -700 {lab=VDD}
N 380 -700 700 -700 {lab=VDD}
N 700 -700 780 -700 {lab=VDD}
N 300 -610 300 -700 {lab=VDD}
N 300 -580 380 -580 {lab=VDD}
N 380 -580 380 -700 {lab=VDD}
N 700 -650 700 -700 {lab=VDD}
N 700 -620 780 -620 {lab=VDD}
N 780 -620 780 -700 {lab=VDD}
N 700 -480 780 -480 {lab=VDD}
N 780 -480 780 -620 {lab=VDD}
N 700 -590 700 -550 {lab=NS}
N 700 -550 700 -510 {lab=NS}
N 100 -580 260 -580 {lab=READY}
N 620 -620 660 -620 {lab=ENB}
N 880 -200 940 -200 {lab=ENB}
N 100 -480 300 -480 {lab=G1}
N 300 -480 400 -480 {lab=G1}
N 400 -480 660 -480 {lab=G1}
N 300 -550 300 -480 {lab=G1}
N 400 -480 400 -450 {lab=G1}
N 400 -390 400 -380 {lab=NZ}
N 400 -380 400 -360 {lab=NZ}
N 700 -450 700 -300 {lab=OUT}
N 700 -300 700 -230 {lab=OUT}
N 400 -300 700 -300 {lab=OUT}
N 700 -300 980 -300 {lab=OUT}
N 980 -300 1160 -300 {lab=OUT}
N 980 -300 980 -230 {lab=OUT}
N 600 -200 660 -200 {lab=VBN}
N 380 -330 340 -330 {lab=VSS}
N 340 -330 340 -100 {lab=VSS}
N 700 -170 700 -100 {lab=VSS}
N 700 -200 780 -200 {lab=VSS}
N 780 -200 780 -100 {lab=VSS}
N 980 -170 980 -100 {lab=VSS}
N 980 -200 1060 -200 {lab=VSS}
N 1060 -200 1060 -100 {lab=VSS}
N 100 -100 340 -100 {lab=VSS}
N 340 -100 700 -100 {lab=VSS}
N 700 -100 780 -100 {lab=VSS}
N 780 -100 980 -100 {lab=VSS}
N 980 -100 1060 -100 {lab=VSS}
C {devices/iopin.sym} 100 -700 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 100 -100 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 100 -480 0 0 {name=p3 lab=G1}
C {devices/opin.sym} 1160 -300 0 0 {name=p4 lab=OUT}
C {devices/ipin.sym} 600 -200 0 0 {name=p5 lab=VBN}
C {devices/ipin.sym} 100 -580 0 0 {name=p6 lab=READY}
C {devices/ipin.sym} 620 -620 0 0 {name=p7 lab=ENB}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l1 sig_type=std_logic lab=ENB}
C {devices/lab_wire.sym} 700 -550 0 0 {name=l2 sig_type=std_logic lab=NS}
C {devices/lab_wire.sym} 400 -380 0 0 {name=l3 sig_type=std_logic lab=NZ}
C {sky130_fd_pr/pfet_01v8.sym} 680 -620 0 0 {name=SW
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
T {Standard Vt at L = 0.5 keeps
the LVT M10 from leaking
when off} 800 -655 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 -480 0 0 {name=M10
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
T {LVT for swing, wide for gm at
the lowest load current} 800 -515 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 -200 0 0 {name=M20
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
T {Class-A sink, two bias units
(about 3 uA) keep M10
above 10 uA} 360 -270 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 280 -580 0 0 {name=PU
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
T {Pulls G1 to VDD until READY} 110 -665 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 -200 0 0 {name=CL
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
T {Clamps OUT to VSS when off} 1080 -235 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -420 0 0 {name=CC
W=25
L=25
MF=1
model=cap_mim_m3_1
spiceprefix=X}
T {Miller cap,
about 1.3 pF} 500 -445 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 400 -330 2 1 {name=RZ
W=0.35
L=24
model=res_high_po
spiceprefix=X
mult=1}
T {About 24 kOhm, for a
LHP zero on the
output pole} 500 -370 0 0 0.25 0.25 {}
