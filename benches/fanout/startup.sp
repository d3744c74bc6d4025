* startup.sp  bias start-up of the fan-out macro after fast and slow ramps

* -----------------------------------------------------------------------------
* Fixture
* -----------------------------------------------------------------------------
.param vdd=1.8 vpin=0.6
.include spice/makneuron.spice
.include spice/makneuron_fanout.spice

* fast ramp, 1 us
vfast   VDDF 0 pwl(0 0 1u 0 2u {vdd})
renf    VDDF ENF 1k
iinf    0 INF 1.1u
cinf    INF 0 1p
rinf    INF 0 50meg
xfast   VDDF 0 INF ENF OUTF CF0 CF1 CF2 CF3 makneuron_fanout
rloadf  OUTF 0 100k
cloadf  OUTF 0 2p

* slow ramp, 100 us
vslow   VDDS 0 pwl(0 0 1u 0 101u {vdd})
rens    VDDS ENS 1k
iins    0 INS 1.1u
cins    INS 0 1p
rins    INS 0 50meg
xslow   VDDS 0 INS ENS OUTS CS0 CS1 CS2 CS3 makneuron_fanout
rloads  OUTS 0 100k
cloads  OUTS 0 2p

* copy pins at a summing node's level
vcf0    CF0 0 {vpin}
vcf1    CF1 0 {vpin}
vcf2    CF2 0 {vpin}
vcf3    CF3 0 {vpin}
vcs0    CS0 0 {vpin}
vcs1    CS1 0 {vpin}
vcs2    CS2 0 {vpin}
vcs3    CS3 0 {vpin}
ccf0    CF0 0 1p
ccf1    CF1 0 1p
ccf2    CF2 0 1p
ccf3    CF3 0 1p
ccs0    CS0 0 1p
ccs1    CS1 0 1p
ccs2    CS2 0 1p
ccs3    CS3 0 1p

* -----------------------------------------------------------------------------
* Bias sense
* -----------------------------------------------------------------------------
* Each sense device copies the bias unit (W=8 L=2 nf=2) with its gate on
* VBN, so it reads the bias current without a device probe. The drain is
* held near the diode's own Vgs to keep the copy 1:1.
.param vsense=0.6
vsensef SENSEF 0 {vsense}
xsensef SENSEF xfast.vbn 0 0 sky130_fd_pr__nfet_01v8 l=2 w=8 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0363 nrs=0.0363 mult=1 m=1
vsenses SENSES 0 {vsense}
xsenses SENSES xslow.vbn 0 0 sky130_fd_pr__nfet_01v8 l=2 w=8 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0363 nrs=0.0363 mult=1 m=1

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
* Sampled 10 us after each ramp ends, so no displacement current is counted.
.control
save i(vsensef) i(vsenses) xfast.vbn xslow.vbn
tran 20n 112u uic
meas tran isense_fast find i(vsensef) at=12u
meas tran isense_slow find i(vsenses) at=111u
let ibias_na = -1e9 * isense_fast
print ibias_na
let ibias_na = -1e9 * isense_slow
print ibias_na
.endc
.end
