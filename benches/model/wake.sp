* wake.sp  model wake-up at zero and mid-scale input

* -----------------------------------------------------------------------------
* Fixture
* -----------------------------------------------------------------------------
.include header.spice
.include cells.spice

vsupply VDD 0 {vdd}
ven     ENS 0 pwl(0 0 1u 0 1.001u {vdd})
ren     ENS EN 1k
iin     0 IN 0
cin     IN 0 1p
rin     IN 0 50meg
xdut    VDD 0 IN EN OUT makneuron
rload   OUT 0 100k
cload   OUT 0 2p

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
* Each record starts from the disabled operating point, so the bias starts
* from zero. EN rises at 1 us.
.control
set wr_singlescale
set wr_vecnames

alter iin dc=0
tran 5n 16u
wrdata wake_zero.txt v(out)

alter iin dc=1.1u
tran 5n 16u
wrdata wake_mid.txt v(out)
.endc
.end
