v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
L 4 0 -1010 5760 -1010 {}
T {bias.sch} 10 -1000 0 0 0.5 0.5 {}
T {Self-biased reference with ordered start-up and ready} 10 -965 0 0 0.35 0.35 {}
T {Enable inverters} 180 -900 0 0 0.4 0.4 {layer=11}
T {Start-up kick and sense} 580 -900 0 0 0.4 0.4 {layer=11}
T {Reference loop} 1600 -900 0 0 0.4 0.4 {layer=11}
T {Follower bias} 2180 -900 0 0 0.4 0.4 {layer=11}
T {Replica feed and standing current} 2580 -900 0 0 0.4 0.4 {layer=11}
T {Ready comparator} 2980 -900 0 0 0.4 0.4 {layer=11}
T {Ready delay and gate} 3780 -900 0 0 0.4 0.4 {layer=11}
T {Standby holds} 5080 -900 0 0 0.4 0.4 {layer=11}
T {Every PMOS on VBP but I3P is a 1/2 um unit of one array, small so that VBP settles fast} 1600 -860 0 0 0.25 0.25 {}
N 100 -800 220 -800 {lab=VDD}
N 220 -800 260 -800 {lab=VDD}
N 260 -800 420 -800 {lab=VDD}
N 420 -800 460 -800 {lab=VDD}
N 460 -800 620 -800 {lab=VDD}
N 620 -800 660 -800 {lab=VDD}
N 660 -800 820 -800 {lab=VDD}
N 820 -800 860 -800 {lab=VDD}
N 860 -800 1620 -800 {lab=VDD}
N 1620 -800 1660 -800 {lab=VDD}
N 1660 -800 1820 -800 {lab=VDD}
N 1820 -800 1860 -800 {lab=VDD}
N 1860 -800 2020 -800 {lab=VDD}
N 2020 -800 2060 -800 {lab=VDD}
N 2060 -800 2220 -800 {lab=VDD}
N 2220 -800 2260 -800 {lab=VDD}
N 2260 -800 2620 -800 {lab=VDD}
N 2620 -800 2660 -800 {lab=VDD}
N 2660 -800 2820 -800 {lab=VDD}
N 2820 -800 2860 -800 {lab=VDD}
N 2860 -800 3020 -800 {lab=VDD}
N 3020 -800 3060 -800 {lab=VDD}
N 3060 -800 3220 -800 {lab=VDD}
N 3220 -800 3260 -800 {lab=VDD}
N 3260 -800 3420 -800 {lab=VDD}
N 3420 -800 3460 -800 {lab=VDD}
N 3460 -800 3620 -800 {lab=VDD}
N 3620 -800 3660 -800 {lab=VDD}
N 3660 -800 3820 -800 {lab=VDD}
N 3820 -800 3860 -800 {lab=VDD}
N 3860 -800 4620 -800 {lab=VDD}
N 4620 -800 4660 -800 {lab=VDD}
N 4660 -800 4820 -800 {lab=VDD}
N 4820 -800 4860 -800 {lab=VDD}
N 100 0 220 0 {lab=VSS}
N 220 0 260 0 {lab=VSS}
N 260 0 420 0 {lab=VSS}
N 420 0 460 0 {lab=VSS}
N 460 0 620 0 {lab=VSS}
N 620 0 660 0 {lab=VSS}
N 660 0 820 0 {lab=VSS}
N 820 0 860 0 {lab=VSS}
N 860 0 1020 0 {lab=VSS}
N 1020 0 1060 0 {lab=VSS}
N 1060 0 1220 0 {lab=VSS}
N 1220 0 1260 0 {lab=VSS}
N 1260 0 1420 0 {lab=VSS}
N 1420 0 1460 0 {lab=VSS}
N 1460 0 1620 0 {lab=VSS}
N 1620 0 1660 0 {lab=VSS}
N 1660 0 1860 0 {lab=VSS}
N 1860 0 2020 0 {lab=VSS}
N 2020 0 2060 0 {lab=VSS}
N 2060 0 2220 0 {lab=VSS}
N 2220 0 2260 0 {lab=VSS}
N 2260 0 2420 0 {lab=VSS}
N 2420 0 2460 0 {lab=VSS}
N 2460 0 2620 0 {lab=VSS}
N 2620 0 2660 0 {lab=VSS}
N 2660 0 3020 0 {lab=VSS}
N 3020 0 3060 0 {lab=VSS}
N 3060 0 3420 0 {lab=VSS}
N 3420 0 3460 0 {lab=VSS}
N 3460 0 3620 0 {lab=VSS}
N 3620 0 3660 0 {lab=VSS}
N 3660 0 3820 0 {lab=VSS}
N 3820 0 3860 0 {lab=VSS}
N 3860 0 3900 0 {lab=VSS}
N 3900 0 4020 0 {lab=VSS}
N 4020 0 4060 0 {lab=VSS}
N 4060 0 4220 0 {lab=VSS}
N 4220 0 4260 0 {lab=VSS}
N 4260 0 4420 0 {lab=VSS}
N 4420 0 4460 0 {lab=VSS}
N 4460 0 4620 0 {lab=VSS}
N 4620 0 4660 0 {lab=VSS}
N 4660 0 4820 0 {lab=VSS}
N 4820 0 4860 0 {lab=VSS}
N 220 -730 220 -800 {lab=VDD}
N 220 -700 260 -700 {lab=VDD}
N 260 -700 260 -800 {lab=VDD}
N 420 -730 420 -800 {lab=VDD}
N 420 -700 460 -700 {lab=VDD}
N 460 -700 460 -800 {lab=VDD}
N 620 -730 620 -800 {lab=VDD}
N 620 -700 660 -700 {lab=VDD}
N 660 -700 660 -800 {lab=VDD}
N 620 -560 660 -560 {lab=VDD}
N 660 -560 660 -700 {lab=VDD}
N 820 -730 820 -800 {lab=VDD}
N 820 -700 860 -700 {lab=VDD}
N 860 -700 860 -800 {lab=VDD}
N 1620 -730 1620 -800 {lab=VDD}
N 1620 -700 1660 -700 {lab=VDD}
N 1660 -700 1660 -800 {lab=VDD}
N 1820 -730 1820 -800 {lab=VDD}
N 1820 -700 1860 -700 {lab=VDD}
N 1860 -700 1860 -800 {lab=VDD}
N 2020 -730 2020 -800 {lab=VDD}
N 2020 -700 2060 -700 {lab=VDD}
N 2060 -700 2060 -800 {lab=VDD}
N 2220 -730 2220 -800 {lab=VDD}
N 2220 -700 2260 -700 {lab=VDD}
N 2260 -700 2260 -800 {lab=VDD}
N 2620 -730 2620 -800 {lab=VDD}
N 2620 -700 2660 -700 {lab=VDD}
N 2660 -700 2660 -800 {lab=VDD}
N 2820 -730 2820 -800 {lab=VDD}
N 2820 -700 2860 -700 {lab=VDD}
N 2860 -700 2860 -800 {lab=VDD}
N 3020 -730 3020 -800 {lab=VDD}
N 3020 -700 3060 -700 {lab=VDD}
N 3060 -700 3060 -800 {lab=VDD}
N 3220 -730 3220 -800 {lab=VDD}
N 3220 -700 3260 -700 {lab=VDD}
N 3260 -700 3260 -800 {lab=VDD}
N 3420 -730 3420 -800 {lab=VDD}
N 3420 -700 3460 -700 {lab=VDD}
N 3460 -700 3460 -800 {lab=VDD}
N 3620 -730 3620 -800 {lab=VDD}
N 3620 -700 3660 -700 {lab=VDD}
N 3660 -700 3660 -800 {lab=VDD}
N 3820 -730 3820 -800 {lab=VDD}
N 3820 -700 3860 -700 {lab=VDD}
N 3860 -700 3860 -800 {lab=VDD}
N 4620 -730 4620 -800 {lab=VDD}
N 4620 -700 4660 -700 {lab=VDD}
N 4660 -700 4660 -800 {lab=VDD}
N 4820 -730 4820 -800 {lab=VDD}
N 4820 -700 4860 -700 {lab=VDD}
N 4860 -700 4860 -800 {lab=VDD}
N 220 -70 220 0 {lab=VSS}
N 220 -100 260 -100 {lab=VSS}
N 260 -100 260 0 {lab=VSS}
N 420 -70 420 0 {lab=VSS}
N 420 -100 460 -100 {lab=VSS}
N 460 -100 460 0 {lab=VSS}
N 620 -70 620 0 {lab=VSS}
N 620 -100 660 -100 {lab=VSS}
N 660 -100 660 0 {lab=VSS}
N 820 -70 820 0 {lab=VSS}
N 820 -100 860 -100 {lab=VSS}
N 860 -100 860 0 {lab=VSS}
N 1020 -70 1020 0 {lab=VSS}
N 1020 -100 1060 -100 {lab=VSS}
N 1060 -100 1060 0 {lab=VSS}
N 1220 -70 1220 0 {lab=VSS}
N 1220 -100 1260 -100 {lab=VSS}
N 1260 -100 1260 0 {lab=VSS}
N 1420 -70 1420 0 {lab=VSS}
N 1420 -100 1460 -100 {lab=VSS}
N 1460 -100 1460 0 {lab=VSS}
N 1620 -70 1620 0 {lab=VSS}
N 1620 -100 1660 -100 {lab=VSS}
N 1660 -100 1660 0 {lab=VSS}
N 1820 -100 1860 -100 {lab=VSS}
N 1860 -100 1860 0 {lab=VSS}
N 2020 -70 2020 0 {lab=VSS}
N 2020 -100 2060 -100 {lab=VSS}
N 2060 -100 2060 0 {lab=VSS}
N 2220 -70 2220 0 {lab=VSS}
N 2220 -100 2260 -100 {lab=VSS}
N 2260 -100 2260 0 {lab=VSS}
N 2420 -70 2420 0 {lab=VSS}
N 2420 -100 2460 -100 {lab=VSS}
N 2460 -100 2460 0 {lab=VSS}
N 2620 -70 2620 0 {lab=VSS}
N 2620 -100 2660 -100 {lab=VSS}
N 2660 -100 2660 0 {lab=VSS}
N 3020 -70 3020 0 {lab=VSS}
N 3020 -100 3060 -100 {lab=VSS}
N 3060 -100 3060 0 {lab=VSS}
N 3420 -70 3420 0 {lab=VSS}
N 3420 -100 3460 -100 {lab=VSS}
N 3460 -100 3460 0 {lab=VSS}
N 3620 -70 3620 0 {lab=VSS}
N 3620 -100 3660 -100 {lab=VSS}
N 3660 -100 3660 0 {lab=VSS}
N 3820 -70 3820 0 {lab=VSS}
N 3820 -100 3860 -100 {lab=VSS}
N 3860 -100 3860 0 {lab=VSS}
N 3820 -130 3900 -130 {lab=VSS}
N 3900 -130 3900 0 {lab=VSS}
N 4020 -70 4020 0 {lab=VSS}
N 4020 -100 4060 -100 {lab=VSS}
N 4060 -100 4060 0 {lab=VSS}
N 4220 -70 4220 0 {lab=VSS}
N 4220 -100 4260 -100 {lab=VSS}
N 4260 -100 4260 0 {lab=VSS}
N 4420 -70 4420 0 {lab=VSS}
N 4420 -100 4460 -100 {lab=VSS}
N 4460 -100 4460 0 {lab=VSS}
N 4620 -70 4620 0 {lab=VSS}
N 4620 -100 4660 -100 {lab=VSS}
N 4660 -100 4660 0 {lab=VSS}
N 4820 -70 4820 0 {lab=VSS}
N 4820 -100 4860 -100 {lab=VSS}
N 4860 -100 4860 0 {lab=VSS}
N 180 -700 180 -400 {lab=EN}
N 180 -400 180 -100 {lab=EN}
N 100 -400 180 -400 {lab=EN}
N 220 -670 220 -400 {lab=ENB}
N 220 -130 220 -400 {lab=ENB}
N 220 -400 300 -400 {lab=ENB}
N 300 -400 380 -400 {lab=ENB}
N 380 -700 380 -400 {lab=ENB}
N 380 -400 380 -100 {lab=ENB}
N 420 -670 420 -400 {lab=ENI}
N 420 -130 420 -400 {lab=ENI}
N 420 -400 500 -400 {lab=ENI}
N 620 -670 620 -590 {lab=NA}
N 620 -530 620 -450 {lab=NB}
N 620 -390 620 -300 {lab=NS}
N 620 -420 660 -420 {lab=VDD}
N 660 -420 660 -560 {lab=VDD}
N 620 -130 620 -300 {lab=NS}
N 620 -300 1020 -300 {lab=NS}
N 1020 -300 1020 -130 {lab=NS}
N 1020 -300 1220 -300 {lab=NS}
N 1220 -300 1220 -200 {lab=NS}
N 1220 -200 1220 -130 {lab=NS}
N 1180 -100 1180 -200 {lab=NS}
N 1180 -200 1220 -200 {lab=NS}
N 1220 -200 1380 -200 {lab=NS}
N 1380 -200 1380 -100 {lab=NS}
N 1420 -130 1420 -250 {lab=VBP}
N 820 -670 820 -400 {lab=SN}
N 820 -400 820 -200 {lab=SN}
N 820 -200 820 -130 {lab=SN}
N 780 -100 780 -200 {lab=SN}
N 780 -200 820 -200 {lab=SN}
N 820 -400 980 -400 {lab=SN}
N 980 -400 980 -100 {lab=SN}
N 1620 -670 1620 -620 {lab=VBP}
N 1620 -620 1780 -620 {lab=VBP}
N 1780 -700 1780 -620 {lab=VBP}
N 1780 -620 1820 -620 {lab=VBP}
N 1820 -670 1820 -620 {lab=VBP}
N 1820 -620 1820 -400 {lab=VBP}
N 1820 -400 1820 -130 {lab=VBP}
N 1820 -620 1980 -620 {lab=VBP}
N 1980 -700 1980 -620 {lab=VBP}
N 1980 -620 2180 -620 {lab=VBP}
N 2180 -700 2180 -620 {lab=VBP}
N 2180 -620 2580 -620 {lab=VBP}
N 2580 -700 2580 -620 {lab=VBP}
N 2580 -620 2780 -620 {lab=VBP}
N 2780 -700 2780 -620 {lab=VBP}
N 2780 -620 2980 -620 {lab=VBP}
N 2980 -700 2980 -620 {lab=VBP}
N 2980 -620 3780 -620 {lab=VBP}
N 3780 -700 3780 -620 {lab=VBP}
N 3780 -620 3780 -560 {lab=VBP}
N 1780 -100 1780 -200 {lab=VBR}
N 1780 -200 1900 -200 {lab=VBR}
N 1900 -200 1980 -200 {lab=VBR}
N 1980 -200 1980 -100 {lab=VBR}
N 1980 -200 2020 -200 {lab=VBR}
N 2020 -130 2020 -200 {lab=VBR}
N 2020 -200 2020 -400 {lab=VBR}
N 2020 -400 2020 -670 {lab=VBR}
N 1820 -70 1820 -40 {lab=NR}
N 1820 -40 1740 -40 {lab=NR}
N 1620 -130 1620 -200 {lab=VBR}
N 2220 -670 2220 -400 {lab=VBN}
N 2220 -400 2220 -200 {lab=VBN}
N 2220 -200 2220 -130 {lab=VBN}
N 2180 -100 2180 -200 {lab=VBN}
N 2180 -200 2220 -200 {lab=VBN}
N 2220 -400 2340 -400 {lab=VBN}
N 2420 -130 2420 -200 {lab=VBN}
N 2620 -670 2620 -400 {lab=VGT}
N 2620 -130 2620 -400 {lab=VGT}
N 2620 -400 2700 -400 {lab=VGT}
N 2820 -670 2820 -500 {lab=IN}
N 3020 -670 3020 -400 {lab=CMP}
N 3020 -130 3020 -400 {lab=CMP}
N 3020 -400 3220 -400 {lab=CMP}
N 3220 -670 3220 -400 {lab=CMP}
N 3220 -400 3380 -400 {lab=CMP}
N 3380 -700 3380 -400 {lab=CMP}
N 3380 -400 3380 -100 {lab=CMP}
N 3420 -670 3420 -350 {lab=CMPB}
N 3420 -130 3420 -350 {lab=CMPB}
N 3420 -350 3580 -350 {lab=CMPB}
N 3580 -700 3580 -350 {lab=CMPB}
N 3580 -350 3580 -100 {lab=CMPB}
N 3620 -670 3620 -300 {lab=CMPD}
N 3620 -130 3620 -300 {lab=CMPD}
N 3620 -300 4180 -300 {lab=CMPD}
N 4180 -300 4180 -100 {lab=CMPD}
N 3820 -670 3820 -250 {lab=X}
N 3780 -100 3780 -250 {lab=X}
N 3780 -250 3820 -250 {lab=X}
N 3820 -250 4020 -250 {lab=X}
N 4020 -250 4020 -130 {lab=X}
N 4020 -250 4220 -250 {lab=X}
N 4220 -250 4220 -130 {lab=X}
N 4220 -250 4420 -250 {lab=X}
N 4420 -250 4420 -130 {lab=X}
N 4420 -250 4580 -250 {lab=X}
N 4580 -250 4580 -100 {lab=X}
N 4380 -100 4380 -180 {lab=NS}
N 4620 -670 4620 -350 {lab=XB}
N 4620 -130 4620 -350 {lab=XB}
N 4620 -350 4780 -350 {lab=XB}
N 4780 -700 4780 -350 {lab=XB}
N 4780 -350 4780 -100 {lab=XB}
N 4820 -670 4820 -400 {lab=READY}
N 4820 -130 4820 -400 {lab=READY}
N 4820 -400 4900 -400 {lab=READY}
C {devices/iopin.sym} 100 -800 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 100 0 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 100 -400 0 0 {name=p3 lab=EN}
C {devices/opin.sym} 2340 -400 0 0 {name=p4 lab=VBN}
C {devices/opin.sym} 2700 -400 0 0 {name=p5 lab=VGT}
C {devices/opin.sym} 300 -400 0 0 {name=p6 lab=ENB}
C {devices/opin.sym} 500 -400 0 0 {name=p7 lab=ENI}
C {devices/iopin.sym} 1740 -40 0 1 {name=p8 lab=NR}
C {devices/opin.sym} 2820 -500 0 0 {name=p9 lab=IN}
C {devices/opin.sym} 4900 -400 0 0 {name=p10 lab=READY}
C {devices/opin.sym} 3780 -560 1 0 {name=p11 lab=VBP}
C {devices/lab_pin.sym} 580 -700 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 -560 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l3 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1420 -250 0 1 {name=l4 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 780 -700 0 0 {name=l5 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1580 -700 0 0 {name=l6 sig_type=std_logic lab=ENI}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l7 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l8 sig_type=std_logic lab=VBR}
C {devices/lab_pin.sym} 2380 -100 0 0 {name=l9 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 2420 -200 0 1 {name=l10 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2580 -100 0 0 {name=l11 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 2980 -100 0 0 {name=l12 sig_type=std_logic lab=VGT}
C {devices/lab_pin.sym} 3180 -700 0 0 {name=l13 sig_type=std_logic lab=ENI}
C {devices/lab_pin.sym} 3980 -100 0 0 {name=l14 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 4380 -180 0 1 {name=l15 sig_type=std_logic lab=NS}
C {devices/lab_wire.sym} 2400 -620 0 0 {name=l16 sig_type=std_logic lab=VBP}
C {devices/lab_wire.sym} 1900 -200 0 0 {name=l17 sig_type=std_logic lab=VBR}
C {devices/lab_wire.sym} 800 -300 0 0 {name=l18 sig_type=std_logic lab=NS}
C {devices/lab_wire.sym} 900 -400 0 0 {name=l19 sig_type=std_logic lab=SN}
C {devices/lab_wire.sym} 620 -620 0 0 {name=l20 sig_type=std_logic lab=NA}
C {devices/lab_wire.sym} 3120 -400 0 0 {name=l21 sig_type=std_logic lab=CMP}
C {devices/lab_wire.sym} 3500 -350 0 0 {name=l22 sig_type=std_logic lab=CMPB}
C {devices/lab_wire.sym} 3900 -300 0 0 {name=l23 sig_type=std_logic lab=CMPD}
C {devices/lab_wire.sym} 3920 -250 0 0 {name=l24 sig_type=std_logic lab=X}
C {devices/lab_wire.sym} 4700 -350 0 0 {name=l25 sig_type=std_logic lab=XB}
C {sky130_fd_pr/pfet_01v8.sym} 200 -700 0 0 {name=I1P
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
T {Minimum L,
drives gates only} 270 -740 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=I1N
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
T {Minimum L} 270 -140 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -700 0 0 {name=I2P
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
T {L 0.5 um, the 0.15 um
device leaked 29 nA
at ff_hot when off} 470 -740 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=I2N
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
T {Minimum L} 470 -140 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -700 0 0 {name=SU1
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
T {Long pair on VSS, 0.18
to 0.49 uA pull-up, NA and
NB at VDD in standby} 670 -740 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -560 0 0 {name=SU2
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
T {W 0.5, as 0.42 at
L 20 has no model bin} 670 -600 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=SUO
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
when off} 670 -140 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -700 0 0 {name=PSN
W=2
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
T {Sense copy,
two units} 870 -740 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MNS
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
T {Sense diode} 870 -140 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=SUS
W=1.5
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
T {1.5 times the sense:
takes the pull-up once
the loop carries it} 1070 -140 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=NKD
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
T {Kick diode} 1270 -140 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=SUK
W=10.08
L=1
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
T {24 times NKD, a kick
of 12 uA at most,
on VBP only} 1470 -140 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -700 0 0 {name=PD1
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
T {Parks VBP
at VDD when off} 1670 -740 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=PD2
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
T {Parks VBR
at VSS when off} 1670 -140 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -700 0 0 {name=MP2
W=8
L=2
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
T {Diode, eight units} 1870 -740 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -100 0 0 {name=MN2
W=28
L=2
nf=7
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
T {Seven times MN1, weak
inversion, 1.5 uA with MRT} 1870 -140 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -700 0 0 {name=MP1
W=8
L=2
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
T {Eight units} 2070 -740 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -100 0 0 {name=MN1
W=4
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
T {Small loop diode,
so VBR charges fast} 2070 -140 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -700 0 0 {name=MPF
W=8
L=2
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
T {Eight units,
1.5 uA} 2270 -740 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -100 0 0 {name=MNF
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
T {Tail and sink mirror
this 8/2 diode, apart
from the loop} 2270 -140 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -100 0 0 {name=PD3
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
T {Parks VBN
at VSS when off} 2470 -140 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -700 0 0 {name=MPR
W=40
L=2
nf=40
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
T {40 units, 7.5 uA into the
five-unit MR: VGT's settling
sets the wake-up time} 2670 -740 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -100 0 0 {name=PDG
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
T {Pulls VGT low
when off} 2670 -140 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -700 0 0 {name=MPS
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
T {Three units, about
0.56 uA into IN} 2870 -740 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -700 0 0 {name=PT
W=7
L=2
nf=7
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
T {Seven units against
MT's fifth of MPR: trips
at 7/8 of VGT's feed} 3070 -740 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -100 0 0 {name=MT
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
model=nfet_01v8
spiceprefix=X}
T {One 0.5/20 unit
of M4's kind} 3070 -140 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -700 0 0 {name=PCU
W=0.42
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
T {Holds CMP high when
off. Short, so that ENI
barely couples into CMP} 3270 -740 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -700 0 0 {name=I5P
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
T {CMP buffer} 3470 -740 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -100 0 0 {name=I5N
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
C {sky130_fd_pr/pfet_01v8.sym} 3600 -700 0 0 {name=I6P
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
C {sky130_fd_pr/nfet_01v8.sym} 3600 -100 0 0 {name=I6N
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
C {sky130_fd_pr/pfet_01v8.sym} 3800 -700 0 0 {name=RPU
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
model=pfet_01v8
spiceprefix=X}
T {One unit charges CX,
so the delay follows
the bias current} 3870 -740 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -100 0 0 {name=CX
W=14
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
T {MOS capacitor, about
0.48 pF, sized for VGT's
settling at ss_cold with
the trip of I3N near Vt} 3870 -140 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -100 0 0 {name=RPD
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
T {Resets with EN} 4070 -140 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -100 0 0 {name=RCM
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
T {Low until VGT
has come up} 4270 -140 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 -100 0 0 {name=NSR
W=1.68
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
T {Low while the
kick runs} 4470 -140 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 4600 -700 0 0 {name=I3P
W=0.42
L=0.84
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
T {Ready buffer} 4670 -740 0 0 0.22 0.22 {}
T {Load at a VBP unit's W/L
with a sixth of its gate, so
the slow ramp on X sees one
gate and VBP's step in
standby barely lifts XB} 4450 -620 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 -100 0 0 {name=I3N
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
C {sky130_fd_pr/pfet_01v8.sym} 4800 -700 0 0 {name=I4P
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
T {L 0.5 um, as I2P: off in
standby with VDD across it.
Drives the mirror switch
and M10's gate release} 4870 -740 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 -100 0 0 {name=I4N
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
N 4860 -800 5120 -800 {lab=VDD}
N 5120 -800 5160 -800 {lab=VDD}
N 5160 -800 5320 -800 {lab=VDD}
N 5320 -800 5360 -800 {lab=VDD}
N 4860 0 5520 0 {lab=VSS}
N 5520 0 5560 0 {lab=VSS}
N 5560 0 5720 0 {lab=VSS}
N 5720 0 5760 0 {lab=VSS}
N 5320 -730 5320 -800 {lab=VDD}
N 5320 -700 5360 -700 {lab=VDD}
N 5360 -700 5360 -800 {lab=VDD}
N 5320 -670 5320 -600 {lab=XB}
C {devices/lab_pin.sym} 5280 -700 0 0 {name=l28 sig_type=std_logic lab=ENI}
C {devices/lab_pin.sym} 5320 -600 0 1 {name=l29 sig_type=std_logic lab=XB}
C {sky130_fd_pr/pfet_01v8.sym} 5300 -700 0 0 {name=XBR
W=0.42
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
T {XB high, READY low
while VBP is parked.
Short, so that ENI
barely couples into XB} 5330 -560 0 0 0.22 0.22 {}
N 5520 -70 5520 0 {lab=VSS}
N 5520 -100 5560 -100 {lab=VSS}
N 5560 -100 5560 0 {lab=VSS}
N 5520 -130 5520 -200 {lab=SN}
C {devices/lab_pin.sym} 5480 -100 0 0 {name=l30 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 5520 -200 0 1 {name=l31 sig_type=std_logic lab=SN}
C {sky130_fd_pr/nfet_01v8.sym} 5500 -100 0 0 {name=SNR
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
T {Empties SN in standby,
so a re-wake kicks
as from long sleep} 5530 -300 0 0 0.22 0.22 {}
N 5720 -70 5720 0 {lab=VSS}
N 5720 -100 5760 -100 {lab=VSS}
N 5760 -100 5760 0 {lab=VSS}
N 5720 -130 5720 -200 {lab=CMP}
C {devices/lab_pin.sym} 5680 -100 0 0 {name=l32 sig_type=std_logic lab=CMPB}
C {devices/lab_pin.sym} 5720 -200 0 1 {name=l33 sig_type=std_logic lab=CMP}
C {sky130_fd_pr/nfet_01v8.sym} 5700 -100 0 0 {name=CLT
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
model=nfet_01v8
spiceprefix=X}
T {Holds CMP low once
tripped. L 4 um so
that PCU still resets it} 5730 -300 0 0 0.22 0.22 {}
C {devices/lab_pin.sym} 4580 -700 0 0 {name=l34 sig_type=std_logic lab=VBP}
C {sky130_fd_pr/pfet_01v8.sym} 600 -420 0 0 {name=SUE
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
T {Cuts the pull-up in
standby. Small, so that
ENB barely couples into NB} 670 -460 0 0 0.22 0.22 {}
C {devices/lab_pin.sym} 580 -420 0 0 {name=l26 sig_type=std_logic lab=ENB}
C {devices/lab_wire.sym} 620 -480 0 0 {name=l27 sig_type=std_logic lab=NB}
N 5120 -730 5120 -800 {lab=VDD}
N 5120 -700 5160 -700 {lab=VDD}
N 5160 -700 5160 -800 {lab=VDD}
N 5120 -670 5120 -600 {lab=X}
C {devices/lab_pin.sym} 5080 -700 0 0 {name=l35 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 5120 -600 0 1 {name=l36 sig_type=std_logic lab=X}
C {sky130_fd_pr/pfet_01v8.sym} 5100 -700 0 0 {name=KPX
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
T {Keeps X at VDD once
XB has fallen, so READY
holds. Weaker than RPD,
which resets X with EN} 5130 -560 0 0 0.22 0.22 {}
