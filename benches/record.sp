* record.sp  one wake-sample-sleep window at mid-scale, timed

* -----------------------------------------------------------------------------
* Fixture
* -----------------------------------------------------------------------------
.param vdd=1.8
.include spice/makneuron.spice

vsupply VDD 0 {vdd}
ven     ENS 0 pwl(0 0 1n {vdd} 5u {vdd} 5.001u 0)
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
* The window of the model's records: 5 us awake, sampled 2.46 us after EN,
* then 20 us asleep. rusage prints the CPU time of the operating point and
* the transient, which make model-speed reads from the run log.
.control
save v(out)
tran 5n 25u
meas tran out_sample_v find v(out) at=2.4605u
meas tran out_awake_v  find v(out) at=5u
meas tran out_asleep_v find v(out) at=25u
rusage time
.endc
.end
