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
* Run
* -----------------------------------------------------------------------------
* Sampled 10 us after each ramp ends, so no displacement current is counted.
.control
save @m.xfast.xbias.xmn1.msky130_fd_pr__nfet_01v8[id] @m.xslow.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
tran 20n 112u uic
meas tran ibias_fast find @m.xfast.xbias.xmn1.msky130_fd_pr__nfet_01v8[id] at=12u
meas tran ibias_slow find @m.xslow.xbias.xmn1.msky130_fd_pr__nfet_01v8[id] at=111u
let ibias_na = 1e9 * ibias_fast
print ibias_na
let ibias_na = 1e9 * ibias_slow
print ibias_na
.endc
.end
