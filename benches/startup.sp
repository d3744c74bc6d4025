* startup.sp  bias start-up after fast and slow supply ramps

* -----------------------------------------------------------------------------
* Fixture
* -----------------------------------------------------------------------------
.param vdd=1.8
.include spice/makneuron.spice

* fast ramp, 1 us
vfast   VDDF 0 pwl(0 0 1u 0 2u {vdd})
renf    VDDF ENF 1k
iinf    0 INF 1.1u
cinf    INF 0 1p
rinf    INF 0 50meg
xfast   VDDF 0 INF ENF OUTF makneuron
rloadf  OUTF 0 100k
cloadf  OUTF 0 2p

* slow ramp, 100 us
vslow   VDDS 0 pwl(0 0 1u 0 101u {vdd})
rens    VDDS ENS 1k
iins    0 INS 1.1u
cins    INS 0 1p
rins    INS 0 50meg
xslow   VDDS 0 INS ENS OUTS makneuron
rloads  OUTS 0 100k
cloads  OUTS 0 2p

* -----------------------------------------------------------------------------
* Bias sense
* -----------------------------------------------------------------------------
* Each sense device copies the bias unit (W=8 L=2 nf=2) with its gate on the
* labelled net VBN, so it reads the bias current without a device probe. The
* drain is held near the diode's own Vgs to keep the copy 1:1.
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
meas tran vbn_fast find v(xfast.vbn) at=12u
meas tran vbn_slow find v(xslow.vbn) at=111u
let ibias_na = -1e9 * isense_fast
print ibias_na
let ibias_na = -1e9 * isense_slow
print ibias_na
.endc
.end
