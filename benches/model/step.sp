* step.sp  model settling after a 0.5 to 1.5 uA input step

* -----------------------------------------------------------------------------
* Fixture
* -----------------------------------------------------------------------------
.include header.spice
.include cells.spice

vsupply VDD 0 {vdd}
ven     ENS 0 {vdd}
ren     ENS EN 1k
iin     0 IN pwl(0 0.5u 5u 0.5u 5.1u 1.5u)
cin     IN 0 1p
rin     IN 0 50meg
xdut    VDD 0 IN EN OUT makneuron
rload   OUT 0 100k
cload   OUT 0 2p

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
.control
tran 5n 15u
set wr_singlescale
set wr_vecnames
wrdata step.txt v(out)
.endc
.end
