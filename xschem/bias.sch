v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
L 4 0 -1000 3050 -1000 {}
T {bias.sch} 10 -990 0 0 0.5 0.5 {}
T {Self-biased reference with start-up and enable} 10 -955 0 0 0.35 0.35 {}
T {Typed out by draw.py. Edit draw.py, not this drawing.} 10 -925 0 0 0.3 0.3 {}
L 4 0 -885 3050 -885 {}
C {devices/iopin.sym} 100 -780 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 100 -750 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 100 -720 0 0 {name=p3 lab=EN}
C {devices/opin.sym} 100 -690 0 0 {name=p4 lab=VBN}
C {devices/opin.sym} 100 -660 0 0 {name=p5 lab=VGT}
C {devices/opin.sym} 100 -630 0 0 {name=p6 lab=ENB}
C {devices/opin.sym} 100 -600 0 0 {name=p7 lab=ENI}
C {devices/iopin.sym} 100 -570 0 0 {name=p8 lab=NR}
C {devices/opin.sym} 100 -540 0 0 {name=p9 lab=VO}
T {Enable inverters} 300 -825 0 0 0.4 0.4 {layer=11}
L 4 300 -795 1360 -795 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -700 0 0 {name=I1P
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
N 420 -670 420 -650 {lab=ENB}
C {devices/lab_pin.sym} 420 -650 0 0 {name=l1 sig_type=std_logic lab=ENB}
N 380 -700 360 -700 {lab=EN}
C {devices/lab_pin.sym} 360 -700 0 0 {name=l2 sig_type=std_logic lab=EN}
N 420 -730 420 -750 {lab=VDD}
C {devices/lab_pin.sym} 420 -750 0 0 {name=l3 sig_type=std_logic lab=VDD}
N 420 -700 500 -700 {lab=VDD}
C {devices/lab_pin.sym} 500 -700 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {Minimum L, drives gates only} 590 -730 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -480 0 0 {name=I1N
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
N 420 -510 420 -530 {lab=ENB}
C {devices/lab_pin.sym} 420 -530 0 0 {name=l5 sig_type=std_logic lab=ENB}
N 380 -480 360 -480 {lab=EN}
C {devices/lab_pin.sym} 360 -480 0 0 {name=l6 sig_type=std_logic lab=EN}
N 420 -450 420 -430 {lab=VSS}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l7 sig_type=std_logic lab=VSS}
N 420 -480 500 -480 {lab=VSS}
C {devices/lab_pin.sym} 500 -480 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {Minimum L, drives gates only} 590 -510 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 -700 0 0 {name=I2P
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
N 980 -670 980 -650 {lab=ENI}
C {devices/lab_pin.sym} 980 -650 0 0 {name=l9 sig_type=std_logic lab=ENI}
N 940 -700 920 -700 {lab=ENB}
C {devices/lab_pin.sym} 920 -700 0 0 {name=l10 sig_type=std_logic lab=ENB}
N 980 -730 980 -750 {lab=VDD}
C {devices/lab_pin.sym} 980 -750 0 0 {name=l11 sig_type=std_logic lab=VDD}
N 980 -700 1060 -700 {lab=VDD}
C {devices/lab_pin.sym} 1060 -700 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {Minimum L, drives gates only} 1150 -730 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 -480 0 0 {name=I2N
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
N 980 -510 980 -530 {lab=ENI}
C {devices/lab_pin.sym} 980 -530 0 0 {name=l13 sig_type=std_logic lab=ENI}
N 940 -480 920 -480 {lab=ENB}
C {devices/lab_pin.sym} 920 -480 0 0 {name=l14 sig_type=std_logic lab=ENB}
N 980 -450 980 -430 {lab=VSS}
C {devices/lab_pin.sym} 980 -430 0 0 {name=l15 sig_type=std_logic lab=VSS}
N 980 -480 1060 -480 {lab=VSS}
C {devices/lab_pin.sym} 1060 -480 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {Minimum L, drives gates only} 1150 -510 0 0 0.25 0.25 {}
T {Reference} 300 -385 0 0 0.4 0.4 {layer=11}
L 4 300 -355 1360 -355 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -260 0 0 {name=MP1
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
N 420 -230 420 -210 {lab=VBN}
C {devices/lab_pin.sym} 420 -210 0 0 {name=l17 sig_type=std_logic lab=VBN}
N 380 -260 360 -260 {lab=VBP}
C {devices/lab_pin.sym} 360 -260 0 0 {name=l18 sig_type=std_logic lab=VBP}
N 420 -290 420 -310 {lab=VDD}
C {devices/lab_pin.sym} 420 -310 0 0 {name=l19 sig_type=std_logic lab=VDD}
N 420 -260 500 -260 {lab=VDD}
C {devices/lab_pin.sym} 500 -260 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {1:1 mirror. 128 um2 each holds the
replica current to a sigma near 3
%} 590 -290 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 -260 0 0 {name=MP2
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
N 980 -230 980 -210 {lab=VBP}
C {devices/lab_pin.sym} 980 -210 0 0 {name=l21 sig_type=std_logic lab=VBP}
N 940 -260 920 -260 {lab=VBP}
C {devices/lab_pin.sym} 920 -260 0 0 {name=l22 sig_type=std_logic lab=VBP}
N 980 -290 980 -310 {lab=VDD}
C {devices/lab_pin.sym} 980 -310 0 0 {name=l23 sig_type=std_logic lab=VDD}
N 980 -260 1060 -260 {lab=VDD}
C {devices/lab_pin.sym} 1060 -260 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {Matched to MP1} 1150 -290 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -40 0 0 {name=MN1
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
N 420 -70 420 -90 {lab=VBN}
C {devices/lab_pin.sym} 420 -90 0 0 {name=l25 sig_type=std_logic lab=VBN}
N 380 -40 360 -40 {lab=VBN}
C {devices/lab_pin.sym} 360 -40 0 0 {name=l26 sig_type=std_logic lab=VBN}
N 420 -10 420 10 {lab=VSS}
C {devices/lab_pin.sym} 420 10 0 0 {name=l27 sig_type=std_logic lab=VSS}
N 420 -40 500 -40 {lab=VSS}
C {devices/lab_pin.sym} 500 -40 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {Unit diode in weak inversion. VBN
sets the follower tail and sink} 590 -70 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 -40 0 0 {name=MN2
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
N 980 -70 980 -90 {lab=VBP}
C {devices/lab_pin.sym} 980 -90 0 0 {name=l29 sig_type=std_logic lab=VBP}
N 940 -40 920 -40 {lab=VBN}
C {devices/lab_pin.sym} 920 -40 0 0 {name=l30 sig_type=std_logic lab=VBN}
N 980 -10 980 10 {lab=NR}
C {devices/lab_pin.sym} 980 10 0 0 {name=l31 sig_type=std_logic lab=NR}
N 980 -40 1060 -40 {lab=VSS}
C {devices/lab_pin.sym} 1060 -40 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {Eight times MN1, so NR sits near
UT ln 8 above VSS} 1150 -70 0 0 0.25 0.25 {}
T {Power-down} 1420 -385 0 0 0.4 0.4 {layer=11}
L 4 1420 -355 1920 -355 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 -260 0 0 {name=PD1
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
N 1540 -230 1540 -210 {lab=VBP}
C {devices/lab_pin.sym} 1540 -210 0 0 {name=l33 sig_type=std_logic lab=VBP}
N 1500 -260 1480 -260 {lab=ENI}
C {devices/lab_pin.sym} 1480 -260 0 0 {name=l34 sig_type=std_logic lab=ENI}
N 1540 -290 1540 -310 {lab=VDD}
C {devices/lab_pin.sym} 1540 -310 0 0 {name=l35 sig_type=std_logic lab=VDD}
N 1540 -260 1620 -260 {lab=VDD}
C {devices/lab_pin.sym} 1620 -260 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {Parks VBP at VDD when off} 1710 -290 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 -40 0 0 {name=PD2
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
N 1540 -70 1540 -90 {lab=VBN}
C {devices/lab_pin.sym} 1540 -90 0 0 {name=l37 sig_type=std_logic lab=VBN}
N 1500 -40 1480 -40 {lab=ENB}
C {devices/lab_pin.sym} 1480 -40 0 0 {name=l38 sig_type=std_logic lab=ENB}
N 1540 -10 1540 10 {lab=VSS}
C {devices/lab_pin.sym} 1540 10 0 0 {name=l39 sig_type=std_logic lab=VSS}
N 1540 -40 1620 -40 {lab=VSS}
C {devices/lab_pin.sym} 1620 -40 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {Parks VBN at VSS when off} 1710 -70 0 0 0.25 0.25 {}
T {Replica feed and standing current} 1980 -385 0 0 0.4 0.4 {layer=11}
L 4 1980 -355 3040 -355 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -260 0 0 {name=MPR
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
N 2100 -230 2100 -210 {lab=VGT}
C {devices/lab_pin.sym} 2100 -210 0 0 {name=l41 sig_type=std_logic lab=VGT}
N 2060 -260 2040 -260 {lab=VBP}
C {devices/lab_pin.sym} 2040 -260 0 0 {name=l42 sig_type=std_logic lab=VBP}
N 2100 -290 2100 -310 {lab=VDD}
C {devices/lab_pin.sym} 2100 -310 0 0 {name=l43 sig_type=std_logic lab=VDD}
N 2100 -260 2180 -260 {lab=VDD}
C {devices/lab_pin.sym} 2180 -260 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {Sized as MP1 and MP2, 1:1 copy
into the replica} 2270 -290 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2640 -260 0 0 {name=MPS
W=6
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
N 2660 -230 2660 -210 {lab=VO}
C {devices/lab_pin.sym} 2660 -210 0 0 {name=l45 sig_type=std_logic lab=VO}
N 2620 -260 2600 -260 {lab=VBP}
C {devices/lab_pin.sym} 2600 -260 0 0 {name=l46 sig_type=std_logic lab=VBP}
N 2660 -290 2660 -310 {lab=VDD}
C {devices/lab_pin.sym} 2660 -310 0 0 {name=l47 sig_type=std_logic lab=VDD}
N 2660 -260 2740 -260 {lab=VDD}
C {devices/lab_pin.sym} 2740 -260 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {About 0.55 uA into VO keeps M3 out
of its steepest region and VO
defined at zero input} 2830 -290 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -40 0 0 {name=PDG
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
N 2100 -70 2100 -90 {lab=VGT}
C {devices/lab_pin.sym} 2100 -90 0 0 {name=l49 sig_type=std_logic lab=VGT}
N 2060 -40 2040 -40 {lab=ENB}
C {devices/lab_pin.sym} 2040 -40 0 0 {name=l50 sig_type=std_logic lab=ENB}
N 2100 -10 2100 10 {lab=VSS}
C {devices/lab_pin.sym} 2100 10 0 0 {name=l51 sig_type=std_logic lab=VSS}
N 2100 -40 2180 -40 {lab=VSS}
C {devices/lab_pin.sym} 2180 -40 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {Pulls VGT low when off} 2270 -70 0 0 0.25 0.25 {}
T {Start-up} 300 275 0 0 0.4 0.4 {layer=11}
L 4 300 305 2480 305 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=SU1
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
N 420 430 420 450 {lab=NA}
C {devices/lab_pin.sym} 420 450 0 0 {name=l53 sig_type=std_logic lab=NA}
N 380 400 360 400 {lab=ENB}
C {devices/lab_pin.sym} 360 400 0 0 {name=l54 sig_type=std_logic lab=ENB}
N 420 370 420 350 {lab=VDD}
C {devices/lab_pin.sym} 420 350 0 0 {name=l55 sig_type=std_logic lab=VDD}
N 420 400 500 400 {lab=VDD}
C {devices/lab_pin.sym} 500 400 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {L=20 pair pulls NS up near 0.2 uA.
W=0.5 because W=0.42 at L=20 has
no ss model} 590 370 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 620 0 0 {name=SU2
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
N 420 650 420 670 {lab=NS}
C {devices/lab_pin.sym} 420 670 0 0 {name=l57 sig_type=std_logic lab=NS}
N 380 620 360 620 {lab=ENB}
C {devices/lab_pin.sym} 360 620 0 0 {name=l58 sig_type=std_logic lab=ENB}
N 420 590 420 570 {lab=NA}
C {devices/lab_pin.sym} 420 570 0 0 {name=l59 sig_type=std_logic lab=NA}
N 420 620 500 620 {lab=VDD}
C {devices/lab_pin.sym} 500 620 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {L=20 pair pulls NS up near 0.2 uA.
W=0.5 because W=0.42 at L=20 has
no ss model} 590 590 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 620 0 0 {name=SUS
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
N 980 590 980 570 {lab=NS}
C {devices/lab_pin.sym} 980 570 0 0 {name=l61 sig_type=std_logic lab=NS}
N 940 620 920 620 {lab=VBN}
C {devices/lab_pin.sym} 920 620 0 0 {name=l62 sig_type=std_logic lab=VBN}
N 980 650 980 670 {lab=VSS}
C {devices/lab_pin.sym} 980 670 0 0 {name=l63 sig_type=std_logic lab=VSS}
N 980 620 1060 620 {lab=VSS}
C {devices/lab_pin.sym} 1060 620 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {Live VBN pulls NS low and ends the
kick} 1150 590 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 620 0 0 {name=SUK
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
N 1540 590 1540 570 {lab=VBP}
C {devices/lab_pin.sym} 1540 570 0 0 {name=l65 sig_type=std_logic lab=VBP}
N 1500 620 1480 620 {lab=NS}
C {devices/lab_pin.sym} 1480 620 0 0 {name=l66 sig_type=std_logic lab=NS}
N 1540 650 1540 670 {lab=VSS}
C {devices/lab_pin.sym} 1540 670 0 0 {name=l67 sig_type=std_logic lab=VSS}
N 1540 620 1620 620 {lab=VSS}
C {devices/lab_pin.sym} 1620 620 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {Pulls VBP low while NS is high} 1710 590 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 620 0 0 {name=SUO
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
N 2100 590 2100 570 {lab=NS}
C {devices/lab_pin.sym} 2100 570 0 0 {name=l69 sig_type=std_logic lab=NS}
N 2060 620 2040 620 {lab=ENB}
C {devices/lab_pin.sym} 2040 620 0 0 {name=l70 sig_type=std_logic lab=ENB}
N 2100 650 2100 670 {lab=VSS}
C {devices/lab_pin.sym} 2100 670 0 0 {name=l71 sig_type=std_logic lab=VSS}
N 2100 620 2180 620 {lab=VSS}
C {devices/lab_pin.sym} 2180 620 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {Holds NS low when off} 2270 590 0 0 0.25 0.25 {}
T {Estimated wire loads} 300 715 0 0 0.4 0.4 {layer=11}
L 4 300 745 1640 745 {}
C {devices/capa.sym} 400 840 0 0 {name=C1
m=1
value=5f}
N 400 810 400 790 {lab=EN}
C {devices/lab_pin.sym} 400 790 0 0 {name=l73 sig_type=std_logic lab=EN}
N 400 870 400 890 {lab=VSS}
C {devices/lab_pin.sym} 400 890 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 680 840 0 0 {name=C2
m=1
value=20f}
N 680 810 680 790 {lab=VBN}
C {devices/lab_pin.sym} 680 790 0 0 {name=l75 sig_type=std_logic lab=VBN}
N 680 870 680 890 {lab=VSS}
C {devices/lab_pin.sym} 680 890 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 960 840 0 0 {name=C3
m=1
value=10f}
N 960 810 960 790 {lab=VGT}
C {devices/lab_pin.sym} 960 790 0 0 {name=l77 sig_type=std_logic lab=VGT}
N 960 870 960 890 {lab=VSS}
C {devices/lab_pin.sym} 960 890 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1240 840 0 0 {name=C4
m=1
value=20f}
N 1240 810 1240 790 {lab=ENB}
C {devices/lab_pin.sym} 1240 790 0 0 {name=l79 sig_type=std_logic lab=ENB}
N 1240 870 1240 890 {lab=VSS}
C {devices/lab_pin.sym} 1240 890 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1520 840 0 0 {name=C5
m=1
value=20f}
N 1520 810 1520 790 {lab=ENI}
C {devices/lab_pin.sym} 1520 790 0 0 {name=l81 sig_type=std_logic lab=ENI}
N 1520 870 1520 890 {lab=VSS}
C {devices/lab_pin.sym} 1520 890 0 0 {name=l82 sig_type=std_logic lab=VSS}
