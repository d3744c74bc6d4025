* supply.sp  supply current enabled at mid-scale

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
* Averaged over the last 5 us of a 30 us transient, well after wake-up.
.control
tran 10n 30u
let idd = -i(vsupply)
meas tran idd_avg avg idd from=25u to=30u
let idd_on_ua = 1e6 * idd_avg
print idd_on_ua
.endc
.end
