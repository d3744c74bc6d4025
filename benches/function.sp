* function.sp  staircase through the enabled neuron

* -----------------------------------------------------------------------------
* Fixture
* -----------------------------------------------------------------------------
.param vdd=1.8
.include spice/makneuron.spice

vsupply VDD 0 {vdd}
ven     ENS 0 pwl(0 0 2u 0 2.001u {vdd})
ren     ENS EN 1k
iin     0 IN pwl(0 1.1u 2u 1.1u 2.1u 0.2u
+               6u 0.2u 6.1u 0.65u 10u 0.65u 10.1u 1.1u
+               14u 1.1u 14.1u 1.55u 18u 1.55u 18.1u 2.0u)
cin     IN 0 1p
rin     IN 0 50meg
xdut    VDD 0 IN EN OUT makneuron
rload   OUT 0 100k
cload   OUT 0 2p

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
.control
tran 10n 22u
meas tran vout_off find v(out) at=1.9u
meas tran level_1 find v(out) at=5.9u
meas tran level_2 find v(out) at=9.9u
meas tran level_3 find v(out) at=13.9u
meas tran level_4 find v(out) at=17.9u
meas tran level_5 find v(out) at=21.9u

* smallest rise of the five levels
let step_12 = level_2 - level_1
let step_23 = level_3 - level_2
let step_34 = level_4 - level_3
let step_45 = level_5 - level_4
let smallest = step_12
if step_23 < smallest
  let smallest = step_23
end
if step_34 < smallest
  let smallest = step_34
end
if step_45 < smallest
  let smallest = step_45
end
let min_step_mv = 1000 * smallest
let vout_off_mv = 1000 * vout_off
print min_step_mv vout_off_mv
.endc
.end
