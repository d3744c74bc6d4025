* follower.sp  follower error over the transfer curve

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

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
.control
dc iin 0.2u 2.0u 0.05u
set wr_singlescale
set wr_vecnames
wrdata follower.txt v(out) v(xdut.vo)
.endc
.end
