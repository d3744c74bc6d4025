v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
L 4 0 -1110 5760 -1110 {}
T {output_copies.sch} 10 -1100 0 0 0.5 0.5 {}
T {Mirrored copies of the output current for fan-out} 10 -1065 0 0 0.35 0.35 {}
L 4 0 -1025 5760 -1025 {}
T {Zero-level replica} 120 -990 0 0 0.4 0.4 {layer=11}
T {Conversion and NMOS mirror} 480 -990 0 0 0.4 0.4 {layer=11}
T {Amplifier} 960 -990 0 0 0.4 0.4 {layer=11}
T {Gate floor} 1560 -990 0 0 0.4 0.4 {layer=11}
T {Turn-round and copies} 1960 -990 0 0 0.4 0.4 {layer=11}
T {Cascode bias} 2960 -990 0 0 0.4 0.4 {layer=11}
T {Wake precharge} 3160 -990 0 0 0.4 0.4 {layer=11}
T {Standby holds} 3360 -990 0 0 0.4 0.4 {layer=11}
T {Every copy is (OUT - VZ)/RCONV. The PMOS units are one array of 7/14 um lvt devices, four in the diode and one in each copy} 1960 -950 0 0 0.25 0.25 {}
N 100 -900 220 -900 {lab=VDD}
N 220 -900 260 -900 {lab=VDD}
N 260 -900 1020 -900 {lab=VDD}
N 1020 -900 1060 -900 {lab=VDD}
N 1060 -900 1220 -900 {lab=VDD}
N 1220 -900 1260 -900 {lab=VDD}
N 1260 -900 1620 -900 {lab=VDD}
N 1620 -900 1660 -900 {lab=VDD}
N 1660 -900 1820 -900 {lab=VDD}
N 1820 -900 2020 -900 {lab=VDD}
N 2020 -900 2060 -900 {lab=VDD}
N 2060 -900 2220 -900 {lab=VDD}
N 2220 -900 2260 -900 {lab=VDD}
N 2260 -900 2420 -900 {lab=VDD}
N 2420 -900 2460 -900 {lab=VDD}
N 2460 -900 2620 -900 {lab=VDD}
N 2620 -900 2660 -900 {lab=VDD}
N 2660 -900 2820 -900 {lab=VDD}
N 2820 -900 2860 -900 {lab=VDD}
N 2860 -900 3020 -900 {lab=VDD}
N 3020 -900 3060 -900 {lab=VDD}
N 3060 -900 3160 -900 {lab=VDD}
N 3160 -900 3220 -900 {lab=VDD}
N 3220 -900 3260 -900 {lab=VDD}
N 3260 -900 3420 -900 {lab=VDD}
N 3420 -900 3460 -900 {lab=VDD}
N 3460 -900 3620 -900 {lab=VDD}
N 3620 -900 3660 -900 {lab=VDD}
N 3660 -900 3820 -900 {lab=VDD}
N 3820 -900 3860 -900 {lab=VDD}
N 3860 -900 4020 -900 {lab=VDD}
N 4020 -900 4060 -900 {lab=VDD}
N 4060 -900 4220 -900 {lab=VDD}
N 4220 -900 4260 -900 {lab=VDD}
N 4260 -900 4420 -900 {lab=VDD}
N 4420 -900 4460 -900 {lab=VDD}
N 4460 -900 4620 -900 {lab=VDD}
N 4620 -900 4660 -900 {lab=VDD}
N 4660 -900 4820 -900 {lab=VDD}
N 4820 -900 4860 -900 {lab=VDD}
N 100 0 220 0 {lab=VSS}
N 220 0 260 0 {lab=VSS}
N 260 0 540 0 {lab=VSS}
N 540 0 600 0 {lab=VSS}
N 600 0 640 0 {lab=VSS}
N 640 0 800 0 {lab=VSS}
N 800 0 840 0 {lab=VSS}
N 840 0 1060 0 {lab=VSS}
N 1060 0 1120 0 {lab=VSS}
N 1120 0 1160 0 {lab=VSS}
N 1160 0 1260 0 {lab=VSS}
N 1260 0 1400 0 {lab=VSS}
N 1400 0 1620 0 {lab=VSS}
N 1620 0 1660 0 {lab=VSS}
N 1660 0 1860 0 {lab=VSS}
N 1860 0 3020 0 {lab=VSS}
N 3020 0 3060 0 {lab=VSS}
N 3060 0 3220 0 {lab=VSS}
N 3220 0 3260 0 {lab=VSS}
N 3260 0 3420 0 {lab=VSS}
N 3420 0 3460 0 {lab=VSS}
N 3460 0 3620 0 {lab=VSS}
N 3620 0 3660 0 {lab=VSS}
N 3660 0 3820 0 {lab=VSS}
N 3820 0 3860 0 {lab=VSS}
N 3860 0 4020 0 {lab=VSS}
N 4020 0 4060 0 {lab=VSS}
N 4060 0 4220 0 {lab=VSS}
N 4220 0 4260 0 {lab=VSS}
N 4260 0 4420 0 {lab=VSS}
N 4420 0 4460 0 {lab=VSS}
N 4460 0 4620 0 {lab=VSS}
N 4620 0 4660 0 {lab=VSS}
N 4660 0 4820 0 {lab=VSS}
N 4820 0 4860 0 {lab=VSS}
N 4860 0 5020 0 {lab=VSS}
N 5020 0 5060 0 {lab=VSS}
N 5060 0 5220 0 {lab=VSS}
N 5220 0 5260 0 {lab=VSS}
N 5260 0 5420 0 {lab=VSS}
N 5420 0 5460 0 {lab=VSS}
C {devices/iopin.sym} 100 -900 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 100 0 0 1 {name=p2 lab=VSS}
N 100 -700 160 -700 {lab=VGT}
N 100 -650 160 -650 {lab=VBP}
N 100 -600 160 -600 {lab=VBN}
N 100 -550 160 -550 {lab=READY}
N 100 -500 160 -500 {lab=ENB}
N 100 -450 160 -450 {lab=ENI}
C {devices/ipin.sym} 100 -700 0 0 {name=p4 lab=VGT}
C {devices/ipin.sym} 100 -650 0 0 {name=p5 lab=VBP}
C {devices/ipin.sym} 100 -600 0 0 {name=p6 lab=VBN}
C {devices/ipin.sym} 100 -550 0 0 {name=p7 lab=READY}
C {devices/ipin.sym} 100 -500 0 0 {name=p8 lab=ENB}
C {devices/ipin.sym} 100 -450 0 0 {name=p9 lab=ENI}
N 220 -830 220 -900 {lab=VDD}
N 220 -800 260 -800 {lab=VDD}
N 260 -800 260 -900 {lab=VDD}
N 220 -770 220 -720 {lab=VZ}
N 220 -720 220 -680 {lab=VZ}
N 220 -720 340 -720 {lab=VZ}
N 220 -620 220 -480 {lab=VR}
N 220 -480 220 -430 {lab=VR}
N 180 -400 180 -480 {lab=VR}
N 180 -480 220 -480 {lab=VR}
N 220 -370 220 -130 {lab=NZ}
N 220 -400 260 -400 {lab=VSS}
N 260 -400 260 -100 {lab=VSS}
N 260 -100 260 0 {lab=VSS}
N 220 -100 260 -100 {lab=VSS}
N 220 -70 220 0 {lab=VSS}
C {devices/lab_pin.sym} 180 -800 0 0 {name=l1 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l2 sig_type=std_logic lab=VGT}
C {devices/lab_wire.sym} 300 -720 0 0 {name=l3 sig_type=std_logic lab=VZ}
C {devices/lab_wire.sym} 220 -540 0 0 {name=l80 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 200 -650 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 220 -650 0 0 {name=RZS
W=0.35
L=45
model=res_high_po
spiceprefix=X
mult=1}
T {About 45 kOhm: sets VZ
some 24 mV above VO's zero
on average, 17 mV at ff_hot,
so that no die's copy at
zero input comes near 5 %} 240 -700 0 0 0.22 0.22 {}
C {devices/lab_wire.sym} 220 -250 0 0 {name=l4 sig_type=std_logic lab=NZ}
C {sky130_fd_pr/pfet_01v8.sym} 200 -800 0 0 {name=MZP
W=3
L=2
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
T {Three VBP units, the
standing current that
MPS feeds into IN} 270 -860 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=MZ3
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
T {As M3} 270 -420 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MZ4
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
T {As M4, three 0.5/20
units on VGT, so VZ is
VO at zero input} 270 -170 0 0 0.22 0.22 {}
N 500 -700 600 -700 {lab=OUT}
N 600 -700 600 -630 {lab=OUT}
N 580 -600 540 -600 {lab=VSS}
N 540 -600 540 0 {lab=VSS}
N 600 -570 600 -430 {lab=A}
N 600 -400 640 -400 {lab=VSS}
N 640 -400 640 -100 {lab=VSS}
N 640 -100 640 0 {lab=VSS}
N 600 -370 600 -200 {lab=S}
N 600 -200 600 -130 {lab=S}
N 560 -100 560 -200 {lab=S}
N 560 -200 600 -200 {lab=S}
N 600 -200 760 -200 {lab=S}
N 760 -200 760 -100 {lab=S}
N 600 -70 600 0 {lab=VSS}
N 600 -100 640 -100 {lab=VSS}
N 800 -70 800 0 {lab=VSS}
N 800 -100 840 -100 {lab=VSS}
N 840 -100 840 0 {lab=VSS}
N 800 -400 840 -400 {lab=VSS}
N 840 -400 840 -100 {lab=VSS}
N 800 -370 800 -130 {lab=ND}
N 800 -430 800 -480 {lab=PG}
C {devices/ipin.sym} 500 -700 0 0 {name=p3 lab=OUT}
C {devices/lab_wire.sym} 600 -500 0 0 {name=l5 sig_type=std_logic lab=A}
C {devices/lab_wire.sym} 600 -300 0 0 {name=l6 sig_type=std_logic lab=S}
C {devices/lab_wire.sym} 800 -250 0 0 {name=l7 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} 560 -400 0 0 {name=l8 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 760 -400 0 0 {name=l9 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 800 -480 0 1 {name=l10 sig_type=std_logic lab=PG}
C {sky130_fd_pr/res_high_po.sym} 600 -600 0 0 {name=RCONV
W=0.35
L=434
model=res_high_po
spiceprefix=X
mult=1}
T {About 433 kOhm, so the copy
is 0.95 uA at 2.0 uA in (tt)} 620 -660 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 -400 0 0 {name=NCI
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
T {Input cascode. LVT and
small, so VC stays low} 650 -440 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 -100 0 0 {name=NMI
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
T {Four times NCI's width,
so S sits low enough for
NCO's headroom at ss, 0 C} 480 10 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 -100 0 0 {name=NMO
W=4
L=1
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
T {Four separate units of
NMI, not fingers, so the
ratio is 4 at every corner} 850 -80 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 -400 0 0 {name=NCO
W=0.5
L=1
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
T {Four half-width units of
NCI, so ND sits lower and
NCO keeps 0.2 V at ss, 0 C} 840 -480 0 0 0.22 0.22 {}
N 1020 -830 1020 -900 {lab=VDD}
N 1020 -800 1060 -800 {lab=VDD}
N 1060 -800 1060 -900 {lab=VDD}
N 1220 -830 1220 -900 {lab=VDD}
N 1220 -800 1260 -800 {lab=VDD}
N 1260 -800 1260 -900 {lab=VDD}
N 980 -800 980 -700 {lab=NL}
N 980 -700 1020 -700 {lab=NL}
N 1020 -770 1020 -700 {lab=NL}
N 1020 -700 1020 -430 {lab=NL}
N 1020 -700 1180 -700 {lab=NL}
N 1180 -700 1180 -800 {lab=NL}
N 1220 -770 1220 -550 {lab=VC}
N 1220 -550 1220 -430 {lab=VC}
N 1220 -550 1400 -550 {lab=VC}
N 1400 -550 1400 -480 {lab=VC}
N 1400 -420 1400 0 {lab=VSS}
N 1020 -370 1020 -250 {lab=T}
N 1020 -250 1120 -250 {lab=T}
N 1120 -250 1220 -250 {lab=T}
N 1220 -370 1220 -250 {lab=T}
N 1120 -250 1120 -130 {lab=T}
N 1020 -400 1060 -400 {lab=VSS}
N 1060 -400 1060 0 {lab=VSS}
N 1220 -400 1260 -400 {lab=VSS}
N 1260 -400 1260 0 {lab=VSS}
N 1120 -70 1120 0 {lab=VSS}
N 1120 -100 1160 -100 {lab=VSS}
N 1160 -100 1160 0 {lab=VSS}
C {devices/lab_wire.sym} 1100 -700 0 0 {name=l11 sig_type=std_logic lab=NL}
C {devices/lab_wire.sym} 1300 -550 0 0 {name=l12 sig_type=std_logic lab=VC}
C {devices/lab_wire.sym} 1070 -250 0 0 {name=l13 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l14 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l15 sig_type=std_logic lab=VZ}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l16 sig_type=std_logic lab=VBN}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -800 0 0 {name=MAL1
W=2
L=4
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
C {sky130_fd_pr/pfet_01v8.sym} 1200 -800 0 0 {name=MAL2
W=2
L=4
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
T {Load mirror, L 4 um
for gain} 1280 -860 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -400 0 0 {name=MA1
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -400 0 0 {name=MA2
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
T {Small gates, so A's pole
stays high and the loop can
cross over fast enough for
the copies' wake at 0.2 uA} 1280 -370 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=MAT
W=2.5
L=2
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
T {Tail, 0.42 uA from
VBN, within the copies'
supply budget} 1180 -80 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -450 0 0 {name=CC
W=10
L=10
MF=1
model=cap_mim_m3_1
spiceprefix=X}
T {About 0.2 pF, 60 degrees
at 2.0 uA} 1420 -480 0 0 0.22 0.22 {}
N 1620 -830 1620 -900 {lab=VDD}
N 1620 -800 1660 -800 {lab=VDD}
N 1660 -800 1660 -900 {lab=VDD}
N 1620 -770 1620 -710 {lab=VF3}
N 1620 -710 1620 -680 {lab=VF3}
N 1580 -650 1580 -710 {lab=VF3}
N 1580 -710 1620 -710 {lab=VF3}
N 1620 -710 1780 -710 {lab=VF3}
N 1780 -710 1780 -600 {lab=VF3}
N 1620 -650 1660 -650 {lab=VSS}
N 1660 -650 1660 -400 {lab=VSS}
N 1620 -620 1620 -480 {lab=VF2}
N 1620 -480 1620 -430 {lab=VF2}
N 1580 -400 1580 -480 {lab=VF2}
N 1580 -480 1620 -480 {lab=VF2}
N 1820 -630 1820 -900 {lab=VDD}
N 1820 -570 1820 -540 {lab=VC}
N 1820 -600 1860 -600 {lab=VSS}
N 1860 -600 1860 0 {lab=VSS}
N 1620 -370 1620 -200 {lab=VF1}
N 1620 -200 1620 -130 {lab=VF1}
N 1580 -100 1580 -200 {lab=VF1}
N 1580 -200 1620 -200 {lab=VF1}
N 1620 -400 1660 -400 {lab=VSS}
N 1660 -400 1660 -100 {lab=VSS}
N 1660 -100 1660 0 {lab=VSS}
N 1620 -100 1660 -100 {lab=VSS}
N 1620 -70 1620 0 {lab=VSS}
C {devices/lab_pin.sym} 1580 -800 0 0 {name=l17 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1820 -540 0 1 {name=l18 sig_type=std_logic lab=VC}
C {devices/lab_wire.sym} 1620 -550 0 0 {name=l19 sig_type=std_logic lab=VF2}
C {devices/lab_wire.sym} 1700 -710 0 0 {name=l82 sig_type=std_logic lab=VF3}
C {devices/lab_wire.sym} 1620 -300 0 0 {name=l20 sig_type=std_logic lab=VF1}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -800 0 0 {name=MFF
W=0.42
L=8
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
T {A tenth of a VBP
unit, about 20 nA} 1670 -860 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -400 0 0 {name=MFR1
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
T {As NCI} 1670 -420 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -650 0 0 {name=MFR3
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -100 0 0 {name=MFR2
W=8
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
T {Twice NMI's width, so the
floor sits lower and leaves
the loop's gain alone at
0.2 uA in} 1670 -120 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -600 0 0 {name=MFL
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
T {Holds VC just under the
level where NCI conducts,
while A is under VZ, so the
loop wakes from there. Off
once the loop lifts VC} 1880 -700 0 0 0.22 0.22 {}
N 2020 -830 2020 -900 {lab=VDD}
N 2020 -800 2060 -800 {lab=VDD}
N 2060 -800 2060 -900 {lab=VDD}
N 2020 -770 2020 -680 {lab=NSD}
N 2020 -650 2060 -650 {lab=VDD}
N 2060 -650 2060 -800 {lab=VDD}
N 2020 -620 2020 -330 {lab=XD}
N 2020 -300 2060 -300 {lab=VDD}
N 2060 -300 2060 -650 {lab=VDD}
N 2020 -270 2020 -220 {lab=PG}
N 2020 -220 1940 -220 {lab=PG}
N 1940 -220 1940 -450 {lab=PG}
N 1940 -450 1940 -650 {lab=PG}
N 1940 -650 1980 -650 {lab=PG}
N 1940 -450 2180 -450 {lab=PG}
N 2180 -450 2380 -450 {lab=PG}
N 2380 -450 2580 -450 {lab=PG}
N 2580 -450 2780 -450 {lab=PG}
C {devices/lab_pin.sym} 1980 -800 0 0 {name=l21 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l22 sig_type=std_logic lab=VK}
C {devices/lab_wire.sym} 2020 -720 0 0 {name=l23 sig_type=std_logic lab=NSD}
C {devices/lab_wire.sym} 2020 -380 0 0 {name=l24 sig_type=std_logic lab=XD}
C {devices/lab_wire.sym} 2100 -450 0 0 {name=l25 sig_type=std_logic lab=PG}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -800 0 0 {name=SWD
W=16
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -650 0 0 {name=MPD
W=28
L=14
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -300 0 0 {name=MKD
W=20
L=1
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
T {Diode side: four units
of each copy device, so
its gm settles PG four
times as fast} 1960 -190 0 0 0.22 0.22 {}
N 2220 -830 2220 -900 {lab=VDD}
N 2220 -800 2260 -800 {lab=VDD}
N 2260 -800 2260 -900 {lab=VDD}
N 2220 -770 2220 -680 {lab=NS0}
N 2220 -650 2260 -650 {lab=VDD}
N 2260 -650 2260 -800 {lab=VDD}
N 2180 -450 2180 -650 {lab=PG}
N 2220 -620 2220 -330 {lab=X0}
N 2220 -300 2260 -300 {lab=VDD}
N 2260 -300 2260 -650 {lab=VDD}
N 2220 -270 2220 -150 {lab=COPY0}
C {devices/lab_pin.sym} 2180 -800 0 0 {name=l26 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 2180 -300 0 0 {name=l27 sig_type=std_logic lab=VK}
C {devices/lab_wire.sym} 2220 -720 0 0 {name=l28 sig_type=std_logic lab=NS0}
C {devices/lab_wire.sym} 2220 -380 0 0 {name=l29 sig_type=std_logic lab=X0}
C {devices/opin.sym} 2220 -150 1 0 {name=p10 lab=COPY0}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -800 0 0 {name=SW0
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
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -650 0 0 {name=MPC0
W=7
L=14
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
C {sky130_fd_pr/pfet_01v8.sym} 2200 -300 0 0 {name=MK0
W=5
L=1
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
N 2420 -830 2420 -900 {lab=VDD}
N 2420 -800 2460 -800 {lab=VDD}
N 2460 -800 2460 -900 {lab=VDD}
N 2420 -770 2420 -680 {lab=NS1}
N 2420 -650 2460 -650 {lab=VDD}
N 2460 -650 2460 -800 {lab=VDD}
N 2380 -450 2380 -650 {lab=PG}
N 2420 -620 2420 -330 {lab=X1}
N 2420 -300 2460 -300 {lab=VDD}
N 2460 -300 2460 -650 {lab=VDD}
N 2420 -270 2420 -150 {lab=COPY1}
C {devices/lab_pin.sym} 2380 -800 0 0 {name=l30 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 2380 -300 0 0 {name=l31 sig_type=std_logic lab=VK}
C {devices/lab_wire.sym} 2420 -720 0 0 {name=l32 sig_type=std_logic lab=NS1}
C {devices/lab_wire.sym} 2420 -380 0 0 {name=l33 sig_type=std_logic lab=X1}
C {devices/opin.sym} 2420 -150 1 0 {name=p11 lab=COPY1}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -800 0 0 {name=SW1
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
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -650 0 0 {name=MPC1
W=7
L=14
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
C {sky130_fd_pr/pfet_01v8.sym} 2400 -300 0 0 {name=MK1
W=5
L=1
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
N 2620 -830 2620 -900 {lab=VDD}
N 2620 -800 2660 -800 {lab=VDD}
N 2660 -800 2660 -900 {lab=VDD}
N 2620 -770 2620 -680 {lab=NS2}
N 2620 -650 2660 -650 {lab=VDD}
N 2660 -650 2660 -800 {lab=VDD}
N 2580 -450 2580 -650 {lab=PG}
N 2620 -620 2620 -330 {lab=X2}
N 2620 -300 2660 -300 {lab=VDD}
N 2660 -300 2660 -650 {lab=VDD}
N 2620 -270 2620 -150 {lab=COPY2}
C {devices/lab_pin.sym} 2580 -800 0 0 {name=l34 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 2580 -300 0 0 {name=l35 sig_type=std_logic lab=VK}
C {devices/lab_wire.sym} 2620 -720 0 0 {name=l36 sig_type=std_logic lab=NS2}
C {devices/lab_wire.sym} 2620 -380 0 0 {name=l37 sig_type=std_logic lab=X2}
C {devices/opin.sym} 2620 -150 1 0 {name=p12 lab=COPY2}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -800 0 0 {name=SW2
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
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -650 0 0 {name=MPC2
W=7
L=14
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
C {sky130_fd_pr/pfet_01v8.sym} 2600 -300 0 0 {name=MK2
W=5
L=1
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
N 2820 -830 2820 -900 {lab=VDD}
N 2820 -800 2860 -800 {lab=VDD}
N 2860 -800 2860 -900 {lab=VDD}
N 2820 -770 2820 -680 {lab=NS3}
N 2820 -650 2860 -650 {lab=VDD}
N 2860 -650 2860 -800 {lab=VDD}
N 2780 -450 2780 -650 {lab=PG}
N 2820 -620 2820 -330 {lab=X3}
N 2820 -300 2860 -300 {lab=VDD}
N 2860 -300 2860 -650 {lab=VDD}
N 2820 -270 2820 -150 {lab=COPY3}
C {devices/lab_pin.sym} 2780 -800 0 0 {name=l38 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 2780 -300 0 0 {name=l39 sig_type=std_logic lab=VK}
C {devices/lab_wire.sym} 2820 -720 0 0 {name=l40 sig_type=std_logic lab=NS3}
C {devices/lab_wire.sym} 2820 -380 0 0 {name=l41 sig_type=std_logic lab=X3}
C {devices/opin.sym} 2820 -150 1 0 {name=p13 lab=COPY3}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -800 0 0 {name=SW3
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
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -650 0 0 {name=MPC3
W=7
L=14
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
C {sky130_fd_pr/pfet_01v8.sym} 2800 -300 0 0 {name=MK3
W=5
L=1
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
T {Source switch, a
few mV at 1 uA} 2270 -860 0 0 0.22 0.22 {}
T {98 um2 at W/L 0.5, so
the overdrive keeps the
copy match within 3 % at
3 sigma. LVT, so the NMOS
output cascode keeps its
Vds at 1.62 V} 2270 -720 0 0 0.22 0.22 {}
T {Standard Vt, so the
cascode seals the pin
when off at ff_hot} 2270 -330 0 0 0.22 0.22 {}
N 3020 -830 3020 -900 {lab=VDD}
N 3020 -800 3060 -800 {lab=VDD}
N 3060 -800 3060 -900 {lab=VDD}
N 2980 -800 2980 -740 {lab=VK}
N 2980 -740 3020 -740 {lab=VK}
N 3020 -770 3020 -740 {lab=VK}
N 3020 -740 3020 -130 {lab=VK}
N 3020 -70 3020 0 {lab=VSS}
N 3020 -100 3060 -100 {lab=VSS}
N 3060 -100 3060 0 {lab=VSS}
C {devices/lab_wire.sym} 3020 -450 0 0 {name=l42 sig_type=std_logic lab=VK}
C {devices/lab_pin.sym} 2980 -100 0 0 {name=l43 sig_type=std_logic lab=VBN}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -800 0 0 {name=MKB
W=0.42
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
T {Narrow and long: its
overdrive, less the
cascodes', leaves the
copies 0.2 to 0.56 V of
Vsd, so they stay out of
triode at full scale} 3070 -760 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -100 0 0 {name=MKN
W=1
L=2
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
T {0.19 uA} 3070 -130 0 0 0.22 0.22 {}
N 3220 -830 3220 -900 {lab=VDD}
N 3220 -800 3260 -800 {lab=VDD}
N 3260 -800 3260 -900 {lab=VDD}
N 3180 -800 3180 -740 {lab=BK}
N 3180 -740 3220 -740 {lab=BK}
N 3220 -770 3220 -740 {lab=BK}
N 3220 -740 3220 -700 {lab=BK}
N 3220 -700 3220 -530 {lab=BK}
N 3140 -630 3140 -700 {lab=BK}
N 3140 -700 3220 -700 {lab=BK}
N 3140 -570 3140 -540 {lab=PG}
N 3140 -600 3160 -600 {lab=VDD}
N 3160 -600 3160 -900 {lab=VDD}
N 3220 -500 3260 -500 {lab=VDD}
N 3260 -500 3260 -800 {lab=VDD}
N 3220 -470 3220 -130 {lab=BK2}
N 3220 -70 3220 0 {lab=VSS}
N 3220 -100 3260 -100 {lab=VSS}
N 3260 -100 3260 0 {lab=VSS}
C {devices/lab_pin.sym} 3100 -600 0 0 {name=l44 sig_type=std_logic lab=READY}
C {devices/lab_pin.sym} 3180 -500 0 0 {name=l45 sig_type=std_logic lab=READY}
C {devices/lab_pin.sym} 3180 -100 0 0 {name=l46 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 3140 -540 0 1 {name=l47 sig_type=std_logic lab=PG}
C {devices/lab_wire.sym} 3220 -620 0 0 {name=l48 sig_type=std_logic lab=BK}
C {devices/lab_wire.sym} 3220 -300 0 0 {name=l49 sig_type=std_logic lab=BK2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 -800 0 0 {name=MR
W=30
L=2
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
T {Until READY, a wide diode
beside MPD takes most of
the pull, so PG stops near
the copies' threshold. It
leaves PG with READY, so
its gate adds nothing there} 3270 -870 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 3120 -600 0 0 {name=PSW1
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
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -500 0 0 {name=PSW2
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
C {sky130_fd_pr/nfet_01v8.sym} 3200 -100 0 0 {name=MPL
W=12
L=2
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
T {2.2 uA pull, slews the
copies' 7 pF of gate
before READY} 3270 -130 0 0 0.22 0.22 {}
N 3120 -430 3120 -460 {lab=PG}
N 3120 -370 3120 -340 {lab=BK}
N 3120 -400 3150 -400 {lab=VSS}
C {devices/lab_pin.sym} 3080 -400 0 0 {name=l100 sig_type=std_logic lab=READYB}
C {devices/lab_pin.sym} 3120 -460 0 1 {name=l101 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 3120 -340 0 1 {name=l102 sig_type=std_logic lab=BK}
C {devices/lab_pin.sym} 3150 -400 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -400 0 0 {name=NSW1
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
N 3120 -270 3120 -300 {lab=BK}
N 3120 -210 3120 -180 {lab=BK2}
N 3120 -240 3150 -240 {lab=VSS}
C {devices/lab_pin.sym} 3080 -240 0 0 {name=l104 sig_type=std_logic lab=READYB}
C {devices/lab_pin.sym} 3120 -300 0 1 {name=l105 sig_type=std_logic lab=BK}
C {devices/lab_pin.sym} 3120 -180 0 1 {name=l106 sig_type=std_logic lab=BK2}
C {devices/lab_pin.sym} 3150 -240 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -240 0 0 {name=NSW2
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
T {NMOS halves beside PSW1
and PSW2: at ss_cold a
PMOS switch alone stops
PG near its own threshold,
above the copies' level} 3240 -440 0 0 0.22 0.22 {}
N 5620 -530 5620 -560 {lab=VDD}
N 5620 -500 5660 -500 {lab=VDD}
N 5620 -470 5620 -440 {lab=READYB}
N 5620 -440 5620 -410 {lab=READYB}
N 5620 -440 5700 -440 {lab=READYB}
N 5580 -500 5560 -500 {lab=READY}
N 5560 -500 5560 -440 {lab=READY}
N 5560 -440 5560 -380 {lab=READY}
N 5560 -380 5580 -380 {lab=READY}
N 5560 -440 5520 -440 {lab=READY}
N 5620 -350 5620 -320 {lab=VSS}
N 5620 -380 5660 -380 {lab=VSS}
C {devices/lab_pin.sym} 5620 -560 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5660 -500 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5700 -440 0 1 {name=l110 sig_type=std_logic lab=READYB}
C {devices/lab_pin.sym} 5520 -440 0 0 {name=l111 sig_type=std_logic lab=READY}
C {devices/lab_pin.sym} 5620 -320 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5660 -380 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5600 -500 0 0 {name=RBP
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
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5600 -380 0 0 {name=RBN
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
T {READY inverted for
NSW1 and NSW2, minimum
devices} 5600 -640 0 0 0.22 0.22 {}
N 3420 -130 3420 -200 {lab=VZ}
N 3420 -70 3420 0 {lab=VSS}
N 3420 -100 3460 -100 {lab=VSS}
N 3460 -100 3460 0 {lab=VSS}
C {devices/lab_pin.sym} 3380 -100 0 0 {name=l50 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 3420 -200 0 1 {name=l51 sig_type=std_logic lab=VZ}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -100 0 0 {name=PDZ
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
N 3620 -130 3620 -200 {lab=A}
N 3620 -70 3620 0 {lab=VSS}
N 3620 -100 3660 -100 {lab=VSS}
N 3660 -100 3660 0 {lab=VSS}
C {devices/lab_pin.sym} 3580 -100 0 0 {name=l52 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 3620 -200 0 1 {name=l53 sig_type=std_logic lab=A}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -100 0 0 {name=PDA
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
N 3820 -130 3820 -200 {lab=S}
N 3820 -70 3820 0 {lab=VSS}
N 3820 -100 3860 -100 {lab=VSS}
N 3860 -100 3860 0 {lab=VSS}
C {devices/lab_pin.sym} 3780 -100 0 0 {name=l54 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 3820 -200 0 1 {name=l55 sig_type=std_logic lab=S}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -100 0 0 {name=PDS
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
N 4020 -130 4020 -200 {lab=ND}
N 4020 -70 4020 0 {lab=VSS}
N 4020 -100 4060 -100 {lab=VSS}
N 4060 -100 4060 0 {lab=VSS}
C {devices/lab_pin.sym} 3980 -100 0 0 {name=l56 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 4020 -200 0 1 {name=l57 sig_type=std_logic lab=ND}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -100 0 0 {name=PDN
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
N 4220 -130 4220 -200 {lab=VC}
N 4220 -70 4220 0 {lab=VSS}
N 4220 -100 4260 -100 {lab=VSS}
N 4260 -100 4260 0 {lab=VSS}
C {devices/lab_pin.sym} 4180 -100 0 0 {name=l58 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 4220 -200 0 1 {name=l59 sig_type=std_logic lab=VC}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -100 0 0 {name=PDC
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
N 4420 -130 4420 -200 {lab=VF3}
N 4420 -70 4420 0 {lab=VSS}
N 4420 -100 4460 -100 {lab=VSS}
N 4460 -100 4460 0 {lab=VSS}
C {devices/lab_pin.sym} 4380 -100 0 0 {name=l60 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 4420 -200 0 1 {name=l61 sig_type=std_logic lab=VF3}
C {sky130_fd_pr/nfet_01v8.sym} 4400 -100 0 0 {name=PDF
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
N 4620 -130 4620 -200 {lab=XD}
N 4620 -70 4620 0 {lab=VSS}
N 4620 -100 4660 -100 {lab=VSS}
N 4660 -100 4660 0 {lab=VSS}
C {devices/lab_pin.sym} 4580 -100 0 0 {name=l62 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 4620 -200 0 1 {name=l63 sig_type=std_logic lab=XD}
C {sky130_fd_pr/nfet_01v8.sym} 4600 -100 0 0 {name=PDXD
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
N 4820 -130 4820 -200 {lab=X0}
N 4820 -70 4820 0 {lab=VSS}
N 4820 -100 4860 -100 {lab=VSS}
N 4860 -100 4860 0 {lab=VSS}
C {devices/lab_pin.sym} 4780 -100 0 0 {name=l64 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 4820 -200 0 1 {name=l65 sig_type=std_logic lab=X0}
C {sky130_fd_pr/nfet_01v8.sym} 4800 -100 0 0 {name=PDX0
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
N 5020 -130 5020 -200 {lab=X1}
N 5020 -70 5020 0 {lab=VSS}
N 5020 -100 5060 -100 {lab=VSS}
N 5060 -100 5060 0 {lab=VSS}
C {devices/lab_pin.sym} 4980 -100 0 0 {name=l66 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 5020 -200 0 1 {name=l67 sig_type=std_logic lab=X1}
C {sky130_fd_pr/nfet_01v8.sym} 5000 -100 0 0 {name=PDX1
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
N 5220 -130 5220 -200 {lab=X2}
N 5220 -70 5220 0 {lab=VSS}
N 5220 -100 5260 -100 {lab=VSS}
N 5260 -100 5260 0 {lab=VSS}
C {devices/lab_pin.sym} 5180 -100 0 0 {name=l68 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 5220 -200 0 1 {name=l69 sig_type=std_logic lab=X2}
C {sky130_fd_pr/nfet_01v8.sym} 5200 -100 0 0 {name=PDX2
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
N 5420 -130 5420 -200 {lab=X3}
N 5420 -70 5420 0 {lab=VSS}
N 5420 -100 5460 -100 {lab=VSS}
N 5460 -100 5460 0 {lab=VSS}
C {devices/lab_pin.sym} 5380 -100 0 0 {name=l70 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 5420 -200 0 1 {name=l71 sig_type=std_logic lab=X3}
C {sky130_fd_pr/nfet_01v8.sym} 5400 -100 0 0 {name=PDX3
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
N 3420 -830 3420 -900 {lab=VDD}
N 3420 -800 3460 -800 {lab=VDD}
N 3460 -800 3460 -900 {lab=VDD}
N 3420 -770 3420 -700 {lab=NL}
C {devices/lab_pin.sym} 3380 -800 0 0 {name=l72 sig_type=std_logic lab=ENI}
C {devices/lab_pin.sym} 3420 -700 0 1 {name=l73 sig_type=std_logic lab=NL}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -800 0 0 {name=PUL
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
model=pfet_01v8
spiceprefix=X}
N 3620 -830 3620 -900 {lab=VDD}
N 3620 -800 3660 -800 {lab=VDD}
N 3660 -800 3660 -900 {lab=VDD}
N 3620 -770 3620 -700 {lab=PG}
C {devices/lab_pin.sym} 3580 -800 0 0 {name=l74 sig_type=std_logic lab=ENI}
C {devices/lab_pin.sym} 3620 -700 0 1 {name=l75 sig_type=std_logic lab=PG}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -800 0 0 {name=PUG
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
model=pfet_01v8
spiceprefix=X}
N 3820 -830 3820 -900 {lab=VDD}
N 3820 -800 3860 -800 {lab=VDD}
N 3860 -800 3860 -900 {lab=VDD}
N 3820 -770 3820 -700 {lab=VK}
C {devices/lab_pin.sym} 3780 -800 0 0 {name=l76 sig_type=std_logic lab=ENI}
C {devices/lab_pin.sym} 3820 -700 0 1 {name=l77 sig_type=std_logic lab=VK}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -800 0 0 {name=PUK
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
model=pfet_01v8
spiceprefix=X}
T {With EN low every gate sits at its rail and every node at a
rail: VC, VF1 to VF3, VZ, A, S, ND, XD and X0 to X3 at VSS, NL, PG,
VK, NSD and NS0 to NS3 at VDD. The pins then see only off cascodes with their
sources at VSS, so they neither source nor sink} 3960 -760 0 0 0.22 0.22 {}
N 4020 -830 4020 -900 {lab=VDD}
N 4020 -800 4060 -800 {lab=VDD}
N 4060 -800 4060 -900 {lab=VDD}
N 4020 -770 4020 -700 {lab=NSD}
C {devices/lab_pin.sym} 3980 -800 0 0 {name=l90 sig_type=std_logic lab=ENI}
C {devices/lab_pin.sym} 4020 -700 0 1 {name=l91 sig_type=std_logic lab=NSD}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -800 0 0 {name=PUSD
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
model=pfet_01v8
spiceprefix=X}
N 4220 -830 4220 -900 {lab=VDD}
N 4220 -800 4260 -800 {lab=VDD}
N 4260 -800 4260 -900 {lab=VDD}
N 4220 -770 4220 -700 {lab=NS0}
C {devices/lab_pin.sym} 4180 -800 0 0 {name=l92 sig_type=std_logic lab=ENI}
C {devices/lab_pin.sym} 4220 -700 0 1 {name=l93 sig_type=std_logic lab=NS0}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -800 0 0 {name=PUS0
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
model=pfet_01v8
spiceprefix=X}
N 4420 -830 4420 -900 {lab=VDD}
N 4420 -800 4460 -800 {lab=VDD}
N 4460 -800 4460 -900 {lab=VDD}
N 4420 -770 4420 -700 {lab=NS1}
C {devices/lab_pin.sym} 4380 -800 0 0 {name=l94 sig_type=std_logic lab=ENI}
C {devices/lab_pin.sym} 4420 -700 0 1 {name=l95 sig_type=std_logic lab=NS1}
C {sky130_fd_pr/pfet_01v8.sym} 4400 -800 0 0 {name=PUS1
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
model=pfet_01v8
spiceprefix=X}
N 4620 -830 4620 -900 {lab=VDD}
N 4620 -800 4660 -800 {lab=VDD}
N 4660 -800 4660 -900 {lab=VDD}
N 4620 -770 4620 -700 {lab=NS2}
C {devices/lab_pin.sym} 4580 -800 0 0 {name=l96 sig_type=std_logic lab=ENI}
C {devices/lab_pin.sym} 4620 -700 0 1 {name=l97 sig_type=std_logic lab=NS2}
C {sky130_fd_pr/pfet_01v8.sym} 4600 -800 0 0 {name=PUS2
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
model=pfet_01v8
spiceprefix=X}
N 4820 -830 4820 -900 {lab=VDD}
N 4820 -800 4860 -800 {lab=VDD}
N 4860 -800 4860 -900 {lab=VDD}
N 4820 -770 4820 -700 {lab=NS3}
C {devices/lab_pin.sym} 4780 -800 0 0 {name=l98 sig_type=std_logic lab=ENI}
C {devices/lab_pin.sym} 4820 -700 0 1 {name=l99 sig_type=std_logic lab=NS3}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -800 0 0 {name=PUS3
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
model=pfet_01v8
spiceprefix=X}
