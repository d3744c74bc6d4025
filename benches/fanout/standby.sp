* standby.sp  supply and copy pin currents of the disabled fan-out macro

* -----------------------------------------------------------------------------
* Fixture
* -----------------------------------------------------------------------------
.param vdd=1.8 vpin=0.6
.include spice/makneuron.spice
.include spice/makneuron_fanout.spice

vsupply VDD 0 {vdd}
ven     ENS 0 0
ren     ENS EN 1k
iin     0 IN pwl(0 0 30u 0 30.1u 1.1u 60u 1.1u 60.1u 2.0u)
cin     IN 0 1p
rin     IN 0 50meg
xdut    VDD 0 IN EN OUT COPY0 COPY1 COPY2 COPY3 makneuron_fanout
rload   OUT 0 100k
cload   OUT 0 2p

* Copy pins at a powered next neuron's summing node, then at ground for a
* next neuron that is powered down.
vpin    PIN 0 pwl(0 {vpin} 90u {vpin} 90.1u 0)
vcopy0  COPY0 PIN 0
vcopy1  COPY1 PIN 0
vcopy2  COPY2 PIN 0
vcopy3  COPY3 PIN 0
ccopy0  COPY0 0 1p
ccopy1  COPY1 0 1p
ccopy2  COPY2 0 1p
ccopy3  COPY3 0 1p

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
* Each state is held 30 us and averaged over its last 5 us: zero, mid-scale
* and full-scale input with the pins at 0.6 V, full scale with them at 0 V.
.control
tran 100n 120u
let idd = -i(vsupply)
foreach window 30 60 90 120
  let stop = $window * 1e-6
  let start = stop - 5e-6
  meas tran idd_mean avg idd from=$&start to=$&stop
  let idd_off_na = 1e9 * idd_mean
  print idd_off_na
  unlet idd_mean
  foreach pin 0 1 2 3
    meas tran copy_mean avg i(vcopy$pin) from=$&start to=$&stop
    let copy_off_na = 1e9 * copy_mean
    print copy_off_na
    unlet copy_mean
  end
end
.endc
.end
