* rout.sp  model output resistance at mid-scale

* -----------------------------------------------------------------------------
* Fixture
* -----------------------------------------------------------------------------
.include header.spice
.include cells.spice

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
* One point at 1 kHz, where the specification reads the output resistance. The
* load is in parallel, which lowers the figure by 0.05 % at most.
.control
ac lin 1 1k 1k
let zout = mag(v(out))
set wr_singlescale
set wr_vecnames
wrdata rout.txt zout
.endc
.end
