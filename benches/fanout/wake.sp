* wake.sp  wake of OUT and the copies at four input levels

* -----------------------------------------------------------------------------
* Fixture
* -----------------------------------------------------------------------------
.param vdd=1.8 vpin=0.6
.include spice/makneuron.spice
.include spice/makneuron_fanout.spice

vsupply VDD 0 {vdd}
ven     ENS 0 pwl(0 0 1u 0 1.001u {vdd})

* 0 uA
renz    ENS ENZ 1k
iinz    0 INZ 0
cinz    INZ 0 1p
rinz    INZ 0 50meg
xzero   VDD 0 INZ ENZ OUTZ CZ0 CZ1 CZ2 CZ3 makneuron_fanout
rloadz  OUTZ 0 100k
cloadz  OUTZ 0 2p
vcz0    CZ0 0 {vpin}
vcz1    CZ1 0 {vpin}
vcz2    CZ2 0 {vpin}
vcz3    CZ3 0 {vpin}
ccz0    CZ0 0 1p
ccz1    CZ1 0 1p
ccz2    CZ2 0 1p
ccz3    CZ3 0 1p

* 0.2 uA
renl    ENS ENL 1k
iinl    0 INL 0.2u
cinl    INL 0 1p
rinl    INL 0 50meg
xlow    VDD 0 INL ENL OUTL CL0 CL1 CL2 CL3 makneuron_fanout
rloadl  OUTL 0 100k
cloadl  OUTL 0 2p
vcl0    CL0 0 {vpin}
vcl1    CL1 0 {vpin}
vcl2    CL2 0 {vpin}
vcl3    CL3 0 {vpin}
ccl0    CL0 0 1p
ccl1    CL1 0 1p
ccl2    CL2 0 1p
ccl3    CL3 0 1p

* 1.1 uA
renm    ENS ENM 1k
iinm    0 INM 1.1u
cinm    INM 0 1p
rinm    INM 0 50meg
xmid    VDD 0 INM ENM OUTM CM0 CM1 CM2 CM3 makneuron_fanout
rloadm  OUTM 0 100k
cloadm  OUTM 0 2p
vcm0    CM0 0 {vpin}
vcm1    CM1 0 {vpin}
vcm2    CM2 0 {vpin}
vcm3    CM3 0 {vpin}
ccm0    CM0 0 1p
ccm1    CM1 0 1p
ccm2    CM2 0 1p
ccm3    CM3 0 1p

* 2.0 uA
renh    ENS ENH 1k
iinh    0 INH 2.0u
cinh    INH 0 1p
rinh    INH 0 50meg
xhigh   VDD 0 INH ENH OUTH CH0 CH1 CH2 CH3 makneuron_fanout
rloadh  OUTH 0 100k
cloadh  OUTH 0 2p
vch0    CH0 0 {vpin}
vch1    CH1 0 {vpin}
vch2    CH2 0 {vpin}
vch3    CH3 0 {vpin}
cch0    CH0 0 1p
cch1    CH1 0 1p
cch2    CH2 0 1p
cch3    CH3 0 1p

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
* Every instance wakes from its disabled state, so the bias starts from zero.
* Gear integration, because trapezoidal integration leaves an alternating
* error in the pin sources' currents from the copies' drain junctions.
.options method=gear
.control
save time v(outz) i(vcz0) i(vcz1) i(vcz2) i(vcz3) v(outl) i(vcl0) i(vcl1) i(vcl2) i(vcl3) v(outm) i(vcm0) i(vcm1) i(vcm2) i(vcm3) v(outh) i(vch0) i(vch1) i(vch2) i(vch3)
tran 10n 16u
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(outz) i(vcz0) i(vcz1) i(vcz2) i(vcz3) v(outl) i(vcl0) i(vcl1) i(vcl2) i(vcl3) v(outm) i(vcm0) i(vcm1) i(vcm2) i(vcm3) v(outh) i(vch0) i(vch1) i(vch2) i(vch3)
.endc
.end
