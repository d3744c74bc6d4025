* wake.sp  model wake-up, input held through sleep, six levels

* -----------------------------------------------------------------------------
* Fixture
* -----------------------------------------------------------------------------
.include header.spice
.include cells.spice

vsupply VDD 0 {vdd}
ven     ENS 0 pwl(0 0 0.5u 0 0.501u {vdd})

* 0 uA
ren00   ENS EN00 1k
iin00   0 IN00 0
cin00   IN00 0 1p
rin00   IN00 0 50meg
x00     VDD 0 IN00 EN00 OUT00 makneuron
rload00 OUT00 0 100k
cload00 OUT00 0 2p

* 0.2 uA
ren02   ENS EN02 1k
iin02   0 IN02 0.2u
cin02   IN02 0 1p
rin02   IN02 0 50meg
x02     VDD 0 IN02 EN02 OUT02 makneuron
rload02 OUT02 0 100k
cload02 OUT02 0 2p

* 0.5 uA
ren05   ENS EN05 1k
iin05   0 IN05 0.5u
cin05   IN05 0 1p
rin05   IN05 0 50meg
x05     VDD 0 IN05 EN05 OUT05 makneuron
rload05 OUT05 0 100k
cload05 OUT05 0 2p

* 0.8 uA, between the levels of the model's tables
ren08   ENS EN08 1k
iin08   0 IN08 0.8u
cin08   IN08 0 1p
rin08   IN08 0 50meg
x08     VDD 0 IN08 EN08 OUT08 makneuron
rload08 OUT08 0 100k
cload08 OUT08 0 2p

* 1.1 uA
ren11   ENS EN11 1k
iin11   0 IN11 1.1u
cin11   IN11 0 1p
rin11   IN11 0 50meg
x11     VDD 0 IN11 EN11 OUT11 makneuron
rload11 OUT11 0 100k
cload11 OUT11 0 2p

* 2.0 uA
ren20   ENS EN20 1k
iin20   0 IN20 2.0u
cin20   IN20 0 1p
rin20   IN20 0 50meg
x20     VDD 0 IN20 EN20 OUT20 makneuron
rload20 OUT20 0 100k
cload20 OUT20 0 2p

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
* Every instance wakes from its disabled state, so the bias starts from zero.
* EN rises at 0.5 us.
.control
save time v(out00) v(out02) v(out05) v(out08) v(out11) v(out20)
tran 10n 5u
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(out00) v(out02) v(out05) v(out08) v(out11) v(out20)
.endc
.end
