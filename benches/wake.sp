* wake.sp  enable to settled output at mid-scale

* -----------------------------------------------------------------------------
* Fixture
* -----------------------------------------------------------------------------
.param vdd=1.8
.include spice/makneuron.spice

vsupply VDD 0 {vdd}
ven     ENS 0 pwl(0 0 1u 0 1.001u {vdd})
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
* Every node starts from its disabled state, so the bias starts from zero.
.control
tran 5n 21u
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(out)
.endc
.end
