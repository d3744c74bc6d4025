* standby.sp  supply current disabled, three input levels

* -----------------------------------------------------------------------------
* Fixture
* -----------------------------------------------------------------------------
.param vdd=1.8
.include spice/makneuron.spice

vsupply VDD 0 {vdd}
ven     ENS 0 0
ren     ENS EN 1k
iin     0 IN pwl(0 0 30u 0 30.1u 1.1u 60u 1.1u 60.1u 2.0u)
cin     IN 0 1p
rin     IN 0 50meg
xdut    VDD 0 IN EN OUT makneuron
rload   OUT 0 100k
cload   OUT 0 2p

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
* Each level is held 30 us and averaged over its last 5 us.
.control
tran 20n 90u
let idd = -i(vsupply)
meas tran idd_0 avg idd from=25u to=30u
meas tran idd_1 avg idd from=55u to=60u
meas tran idd_2 avg idd from=85u to=90u
let idd_off_na = 1e9 * idd_0
print idd_off_na
let idd_off_na = 1e9 * idd_1
print idd_off_na
let idd_off_na = 1e9 * idd_2
print idd_off_na
.endc
.end
