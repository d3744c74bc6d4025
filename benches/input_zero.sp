* input_zero.sp  settling of a small input that starts from zero

* -----------------------------------------------------------------------------
* Fixture
* -----------------------------------------------------------------------------
.param vdd=1.8
.include spice/makneuron.spice

vsupply VDD 0 {vdd}

* The first instance wakes at 1 us and sits at zero input for 10 us. The
* other two are held disabled until its input step, so one start time serves
* all three columns.
ven     ENS 0 pwl(0 0 1u 0 1.001u {vdd})
venl    ENSL 0 pwl(0 0 11u 0 11.001u {vdd})

* step from zero while enabled
rens    ENS ENSTEP 1k
iins    0 INSTEP pwl(0 0 11u 0 11.1u 50n)
cins    INSTEP 0 1p
rins    INSTEP 0 50meg
xstep   VDD 0 INSTEP ENSTEP OUTSTEP makneuron
rloads  OUTSTEP 0 100k
cloads  OUTSTEP 0 2p

* 50 nA arriving with EN
renl    ENSL ENLOW 1k
iinl    0 INLOW pwl(0 0 11u 0 11.1u 50n)
cinl    INLOW 0 1p
rinl    INLOW 0 50meg
xlow    VDD 0 INLOW ENLOW OUTLOW makneuron
rloadl  OUTLOW 0 100k
cloadl  OUTLOW 0 2p

* 0.2 uA arriving with EN
renh    ENSL ENHIGH 1k
iinh    0 INHIGH pwl(0 0 11u 0 11.1u 0.2u)
cinh    INHIGH 0 1p
rinh    INHIGH 0 50meg
xhigh   VDD 0 INHIGH ENHIGH OUTHIGH makneuron
rloadh  OUTHIGH 0 100k
cloadh  OUTHIGH 0 2p

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
* The record runs 20 us past the step, so that a summing node that must charge
* from zero, which takes up to 15 us, is still timed and not only failed.
.control
save time v(outstep) v(outlow) v(outhigh)
tran 10n 31u
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(outstep) v(outlow) v(outhigh)
.endc
.end
