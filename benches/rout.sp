* rout.sp  follower output resistance at mid-scale

* -----------------------------------------------------------------------------
* Fixture
* -----------------------------------------------------------------------------
.param vdd=1.8
.include spice/makneuron.spice

vsupply VDD 0 {vdd}
ven     ENS 0 {vdd}
ren     ENS EN 1k
iin     0 IN 1.1u
cin     IN 0 1p
rin     IN 0 50meg
xdut    VDD 0 IN EN OUT makneuron
rload   OUT 0 100k
cload   OUT 0 2p
itest   0 OUT dc 0 ac 1

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
.control
ac dec 20 100 100k
let zout = mag(v(out))
meas ac rout_ohm find zout at=1k
.endc
.end
