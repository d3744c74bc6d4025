v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
L 4 0 -760 1340 -760 {}
T {input_mirror.sch} 10 -750 0 0 0.5 0.5 {}
T {Switched 1:1 input current mirror} 10 -715 0 0 0.35 0.35 {}
L 4 0 -675 1340 -675 {}
N 100 -560 500 -560 {lab=VDD}
N 500 -560 580 -560 {lab=VDD}
N 580 -560 720 -560 {lab=VDD}
N 720 -560 800 -560 {lab=VDD}
N 800 -560 1020 -560 {lab=VDD}
N 1020 -560 1100 -560 {lab=VDD}
N 580 -450 580 -560 {lab=VDD}
N 580 -420 500 -420 {lab=VDD}
N 500 -420 500 -560 {lab=VDD}
N 1020 -450 1020 -560 {lab=VDD}
N 1020 -420 1100 -420 {lab=VDD}
N 1100 -420 1100 -560 {lab=VDD}
N 720 -530 720 -560 {lab=VDD}
N 720 -500 800 -500 {lab=VDD}
N 800 -500 800 -560 {lab=VDD}
N 620 -420 660 -420 {lab=NP}
N 660 -420 720 -420 {lab=NP}
N 720 -420 860 -420 {lab=NP}
N 860 -420 980 -420 {lab=NP}
N 720 -470 720 -420 {lab=NP}
N 580 -390 580 -360 {lab=NP}
N 580 -360 660 -360 {lab=NP}
N 660 -360 660 -420 {lab=NP}
N 580 -360 580 -300 {lab=NP}
N 640 -500 680 -500 {lab=READY}
N 100 -270 540 -270 {lab=READY}
N 580 -240 580 -190 {lab=ND}
N 580 -190 580 -150 {lab=ND}
N 1020 -390 1020 -330 {lab=VO}
N 1020 -330 1200 -330 {lab=VO}
N 100 -180 380 -180 {lab=IN}
N 380 -150 380 -180 {lab=IN}
N 380 -180 480 -180 {lab=IN}
N 480 -180 480 -120 {lab=IN}
N 420 -120 480 -120 {lab=IN}
N 480 -120 540 -120 {lab=IN}
N 580 -270 660 -270 {lab=VSS}
N 660 -270 660 -120 {lab=VSS}
N 660 -120 660 -20 {lab=VSS}
N 580 -120 660 -120 {lab=VSS}
N 580 -90 580 -20 {lab=VSS}
N 380 -90 380 -20 {lab=VSS}
N 380 -120 300 -120 {lab=VSS}
N 300 -120 300 -20 {lab=VSS}
N 100 -20 300 -20 {lab=VSS}
N 300 -20 380 -20 {lab=VSS}
N 380 -20 580 -20 {lab=VSS}
N 580 -20 660 -20 {lab=VSS}
C {devices/iopin.sym} 100 -560 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 100 -20 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 100 -180 0 0 {name=p3 lab=IN}
C {devices/opin.sym} 1200 -330 0 0 {name=p4 lab=VO}
C {devices/ipin.sym} 100 -270 0 0 {name=p5 lab=READY}
C {devices/lab_pin.sym} 640 -500 0 0 {name=l1 sig_type=std_logic lab=READY}
C {devices/lab_wire.sym} 860 -420 0 0 {name=l2 sig_type=std_logic lab=NP}
C {devices/lab_wire.sym} 580 -190 0 0 {name=l3 sig_type=std_logic lab=ND}
C {sky130_fd_pr/pfet_01v8.sym} 600 -420 0 1 {name=M5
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
T {Matches M6 1:1, L=2 for
an accurate copy} 300 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -420 0 0 {name=M6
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
T {Matches M5 1:1, L=2} 1120 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -500 0 0 {name=PK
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
T {Holds NP at VDD while
READY is low} 820 -535 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -270 0 0 {name=SW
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
T {Opens while READY is low, so a
live synapse array draws
nothing from VDD} 680 -305 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -120 0 1 {name=M1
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
T {L=2 for an accurate copy.
A diode even when off, so
IN stays defined} 110 -150 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -120 0 0 {name=M2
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
T {Matches M1 1:1, L=2} 680 -145 0 0 0.25 0.25 {}
