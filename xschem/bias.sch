v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
L 4 0 -1010 3120 -1010 {}
T {bias.sch} 10 -1000 0 0 0.5 0.5 {}
T {Self-biased reference with start-up and enable} 10 -965 0 0 0.35 0.35 {}
L 4 0 -925 3120 -925 {}
T {Enable inverters} 240 -880 0 0 0.4 0.4 {layer=11}
T {Start-up} 880 -880 0 0 0.4 0.4 {layer=11}
T {Reference and power-down} 1420 -880 0 0 0.4 0.4 {layer=11}
T {Replica feed and standing current} 2440 -880 0 0 0.4 0.4 {layer=11}
N 100 -800 320 -800 {lab=VDD}
N 320 -800 400 -800 {lab=VDD}
N 400 -800 580 -800 {lab=VDD}
N 580 -800 660 -800 {lab=VDD}
N 660 -800 1000 -800 {lab=VDD}
N 1000 -800 1080 -800 {lab=VDD}
N 1080 -800 1520 -800 {lab=VDD}
N 1520 -800 1620 -800 {lab=VDD}
N 1620 -800 1700 -800 {lab=VDD}
N 1700 -800 2000 -800 {lab=VDD}
N 2000 -800 2080 -800 {lab=VDD}
N 2080 -800 2480 -800 {lab=VDD}
N 2480 -800 2560 -800 {lab=VDD}
N 2560 -800 2800 -800 {lab=VDD}
N 2800 -800 2880 -800 {lab=VDD}
N 100 0 320 0 {lab=VSS}
N 320 0 400 0 {lab=VSS}
N 400 0 580 0 {lab=VSS}
N 580 0 660 0 {lab=VSS}
N 660 0 1000 0 {lab=VSS}
N 1000 0 1080 0 {lab=VSS}
N 1080 0 1180 0 {lab=VSS}
N 1180 0 1400 0 {lab=VSS}
N 1400 0 1480 0 {lab=VSS}
N 1480 0 1620 0 {lab=VSS}
N 1620 0 2000 0 {lab=VSS}
N 2000 0 2080 0 {lab=VSS}
N 2080 0 2180 0 {lab=VSS}
N 2180 0 2260 0 {lab=VSS}
N 2260 0 2560 0 {lab=VSS}
N 2560 0 2640 0 {lab=VSS}
N 320 -730 320 -800 {lab=VDD}
N 320 -700 400 -700 {lab=VDD}
N 400 -700 400 -800 {lab=VDD}
N 320 -670 320 -610 {lab=ENB}
N 320 -610 320 -550 {lab=ENB}
N 320 -490 320 0 {lab=VSS}
N 320 -520 400 -520 {lab=VSS}
N 400 -520 400 0 {lab=VSS}
N 280 -700 240 -700 {lab=EN}
N 240 -700 240 -610 {lab=EN}
N 240 -610 240 -520 {lab=EN}
N 240 -520 280 -520 {lab=EN}
N 100 -610 240 -610 {lab=EN}
N 320 -610 420 -610 {lab=ENB}
N 420 -610 500 -610 {lab=ENB}
N 420 -610 420 -660 {lab=ENB}
N 580 -730 580 -800 {lab=VDD}
N 580 -700 660 -700 {lab=VDD}
N 660 -700 660 -800 {lab=VDD}
N 540 -700 500 -700 {lab=ENB}
N 500 -700 500 -610 {lab=ENB}
N 500 -610 500 -520 {lab=ENB}
N 500 -520 540 -520 {lab=ENB}
N 580 -670 580 -610 {lab=ENI}
N 580 -610 580 -550 {lab=ENI}
N 580 -610 760 -610 {lab=ENI}
N 580 -490 580 0 {lab=VSS}
N 580 -520 660 -520 {lab=VSS}
N 660 -520 660 0 {lab=VSS}
N 1000 -730 1000 -800 {lab=VDD}
N 1000 -700 1080 -700 {lab=VDD}
N 1080 -700 1080 -800 {lab=VDD}
N 1000 -580 1080 -580 {lab=VDD}
N 1080 -580 1080 -700 {lab=VDD}
N 1000 -670 1000 -640 {lab=NA}
N 1000 -640 1000 -610 {lab=NA}
N 960 -700 920 -700 {lab=ENB}
N 920 -700 920 -640 {lab=ENB}
N 920 -640 920 -580 {lab=ENB}
N 920 -580 960 -580 {lab=ENB}
N 880 -640 920 -640 {lab=ENB}
N 1000 -550 1000 -400 {lab=NS}
N 1000 -400 1000 -330 {lab=NS}
N 1000 -400 1100 -400 {lab=NS}
N 1100 -400 1180 -400 {lab=NS}
N 1180 -400 1360 -400 {lab=NS}
N 1180 -400 1180 -270 {lab=NS}
N 920 -300 960 -300 {lab=VBN}
N 1000 -270 1000 0 {lab=VSS}
N 1000 -300 1080 -300 {lab=VSS}
N 1080 -300 1080 -240 {lab=VSS}
N 1080 -240 1080 0 {lab=VSS}
N 1180 -240 1080 -240 {lab=VSS}
N 1180 -210 1180 0 {lab=VSS}
N 1220 -240 1260 -240 {lab=ENB}
N 1400 -430 1400 -480 {lab=VBP}
N 1400 -480 1700 -480 {lab=VBP}
N 1400 -370 1400 0 {lab=VSS}
N 1400 -400 1480 -400 {lab=VSS}
N 1480 -400 1480 0 {lab=VSS}
N 1700 -730 1700 -800 {lab=VDD}
N 1700 -700 1620 -700 {lab=VDD}
N 1620 -700 1620 -800 {lab=VDD}
N 1520 -650 1520 -800 {lab=VDD}
N 1520 -620 1620 -620 {lab=VDD}
N 1620 -620 1620 -700 {lab=VDD}
N 2000 -730 2000 -800 {lab=VDD}
N 2000 -700 2080 -700 {lab=VDD}
N 2080 -700 2080 -800 {lab=VDD}
N 1740 -700 1800 -700 {lab=VBP}
N 1800 -700 1850 -700 {lab=VBP}
N 1850 -700 1960 -700 {lab=VBP}
N 1700 -670 1700 -640 {lab=VBP}
N 1700 -640 1850 -640 {lab=VBP}
N 1850 -640 1850 -700 {lab=VBP}
N 1700 -640 1700 -560 {lab=VBP}
N 1700 -560 1700 -480 {lab=VBP}
N 1700 -480 1700 -330 {lab=VBP}
N 1520 -590 1520 -560 {lab=VBP}
N 1520 -560 1700 -560 {lab=VBP}
N 1440 -620 1480 -620 {lab=ENI}
N 1740 -300 1850 -300 {lab=VBN}
N 1850 -300 1960 -300 {lab=VBN}
N 2000 -330 2000 -360 {lab=VBN}
N 2000 -360 1850 -360 {lab=VBN}
N 1850 -360 1850 -300 {lab=VBN}
N 2000 -670 2000 -480 {lab=VBN}
N 2000 -480 2000 -360 {lab=VBN}
N 2000 -480 2180 -480 {lab=VBN}
N 2180 -480 2180 -450 {lab=VBN}
N 2180 -480 2340 -480 {lab=VBN}
N 2100 -420 2140 -420 {lab=ENB}
N 1700 -270 1700 -200 {lab=NR}
N 1700 -200 1780 -200 {lab=NR}
N 1700 -300 1620 -300 {lab=VSS}
N 1620 -300 1620 0 {lab=VSS}
N 2000 -270 2000 0 {lab=VSS}
N 2000 -300 2080 -300 {lab=VSS}
N 2080 -300 2080 0 {lab=VSS}
N 2180 -390 2180 0 {lab=VSS}
N 2180 -420 2260 -420 {lab=VSS}
N 2260 -420 2260 0 {lab=VSS}
N 2560 -730 2560 -800 {lab=VDD}
N 2560 -700 2480 -700 {lab=VDD}
N 2480 -700 2480 -800 {lab=VDD}
N 2800 -730 2800 -800 {lab=VDD}
N 2800 -700 2880 -700 {lab=VDD}
N 2880 -700 2880 -800 {lab=VDD}
N 2600 -700 2680 -700 {lab=VBP}
N 2680 -700 2760 -700 {lab=VBP}
N 2680 -700 2680 -650 {lab=VBP}
N 2560 -670 2560 -520 {lab=VGT}
N 2560 -520 2560 -450 {lab=VGT}
N 2560 -520 2960 -520 {lab=VGT}
N 2800 -670 2800 -600 {lab=VO}
N 2800 -600 2960 -600 {lab=VO}
N 2480 -420 2520 -420 {lab=ENB}
N 2560 -390 2560 0 {lab=VSS}
N 2560 -420 2640 -420 {lab=VSS}
N 2640 -420 2640 0 {lab=VSS}
C {devices/iopin.sym} 100 -800 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 100 0 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 100 -610 0 0 {name=p3 lab=EN}
C {devices/opin.sym} 2340 -480 0 0 {name=p4 lab=VBN}
C {devices/opin.sym} 2960 -520 0 0 {name=p5 lab=VGT}
C {devices/opin.sym} 420 -660 0 0 {name=p6 lab=ENB}
C {devices/opin.sym} 760 -610 0 0 {name=p7 lab=ENI}
C {devices/iopin.sym} 1780 -200 0 0 {name=p8 lab=NR}
C {devices/opin.sym} 2960 -600 0 0 {name=p9 lab=VO}
C {devices/lab_pin.sym} 880 -640 0 0 {name=l1 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1260 -240 0 1 {name=l2 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 2100 -420 0 0 {name=l3 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 2480 -420 0 0 {name=l4 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1440 -620 0 0 {name=l5 sig_type=std_logic lab=ENI}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l6 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2680 -650 0 1 {name=l7 sig_type=std_logic lab=VBP}
C {devices/lab_wire.sym} 1800 -700 0 0 {name=l8 sig_type=std_logic lab=VBP}
C {devices/lab_wire.sym} 1000 -640 0 0 {name=l9 sig_type=std_logic lab=NA}
C {devices/lab_wire.sym} 1100 -400 0 0 {name=l10 sig_type=std_logic lab=NS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -700 0 0 {name=I1P
W=1
L=0.15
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
T {Minimum L, it
drives gates only} 410 -745 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -520 0 0 {name=I1N
W=0.5
L=0.15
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
T {Minimum L, it
drives gates only} 410 -500 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -700 0 0 {name=I2P
W=1
L=0.15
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
T {Minimum L, it
drives gates only} 670 -745 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -520 0 0 {name=I2N
W=0.5
L=0.15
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
T {Minimum L, it
drives gates only} 670 -500 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 -700 0 0 {name=MP1
W=16
L=8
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
T {1:1 mirror. 128 um2 each
holds the replica current
to a sigma near 3 %} 2100 -665 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -700 0 1 {name=MP2
W=16
L=8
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
T {Matched to MP1} 1720 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 -300 0 0 {name=MN1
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
model=nfet_01v8
spiceprefix=X}
T {Unit diode in weak inversion.
VBN sets the follower tail
and sink} 1800 -425 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -300 0 1 {name=MN2
W=64
L=2
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
T {Eight times MN1. NR sits
about 75 mV above VSS (tt)} 1720 -475 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -620 0 0 {name=PD1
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
T {Parks VBP at
VDD when off} 1420 -710 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 -420 0 0 {name=PD2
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
T {Parks VBN at VSS
when off} 2280 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2580 -700 0 1 {name=MPR
W=16
L=8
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
T {Sized as MP1 and MP2 for
a 1:1 copy into the replica} 2290 -760 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2780 -700 0 0 {name=MPS
W=8
L=8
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
T {About 0.75 uA into VO keeps
M3 out of its steepest region
and VO defined at zero input} 2900 -735 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2540 -420 0 0 {name=PDG
W=0.42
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
T {Pulls VGT low when off} 2660 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 -700 0 0 {name=SU1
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
model=pfet_01v8
spiceprefix=X}
T {With SU2, pulls NS up
near 0.2 uA at L = 20} 1100 -735 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 -580 0 0 {name=SU2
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
model=pfet_01v8
spiceprefix=X}
T {W = 0.5, as W = 0.42 at
L = 20 has no ss model} 1100 -615 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 -300 0 0 {name=SUS
W=4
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
T {Live VBN pulls NS low
and ends the kick} 700 -265 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -400 0 0 {name=SUK
W=0.42
L=1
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
T {Pulls VBP low
while NS is high} 1495 -385 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -240 0 1 {name=SUO
W=0.42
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
T {Holds NS low
when off} 1195 -190 0 0 0.25 0.25 {}
