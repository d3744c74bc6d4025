* function.sp  staircase through the fan-out macro and a next neuron

* -----------------------------------------------------------------------------
* Fixture
* -----------------------------------------------------------------------------
.param vdd=1.8 vpin=0.6
.include spice/makneuron.spice
.include spice/makneuron_fanout.spice

vsupply VDD 0 {vdd}
ven     ENS 0 pwl(0 0 2u 0 2.001u {vdd})
ren     ENS EN 1k
iin     0 IN pwl(0 1.1u 2u 1.1u 2.1u 0.2u
+               10u 0.2u 10.1u 0.65u 14u 0.65u 14.1u 1.1u
+               18u 1.1u 18.1u 1.55u 22u 1.55u 22.1u 2.0u)
cin     IN 0 1p
rin     IN 0 50meg
xdut    VDD 0 IN EN OUT COPY0 COPY0 COPY2 COPY3 makneuron_fanout
rload   OUT 0 100k
cload   OUT 0 2p

* next neuron, summing two copies
cnext   COPY0 0 1p
rnext   COPY0 0 50meg
xnext   VDD 0 COPY0 EN OUTN makneuron
rloadn  OUTN 0 100k
cloadn  OUTN 0 2p

* other copy pins at a summing node's level
vcopy2  COPY2 0 {vpin}
vcopy3  COPY3 0 {vpin}
ccopy2  COPY2 0 1p
ccopy3  COPY3 0 1p

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
* The first level is held 8 us, so that the copies and the next neuron have
* woken before it is read.
.control
tran 10n 26u
meas tran vout_off find v(out) at=1.9u
foreach level 1 2 3 4 5
  let sample = 5.9u + 4u * $level
  meas tran level_$level find v(out) at=$&sample
  meas tran next_$level find v(outn) at=$&sample
end

* smallest rise of the five levels, on each output
let smallest = level_2 - level_1
let smallest_next = next_2 - next_1
let step = level_3 - level_2
let step_next = next_3 - next_2
if step < smallest
  let smallest = step
end
if step_next < smallest_next
  let smallest_next = step_next
end
let step = level_4 - level_3
let step_next = next_4 - next_3
if step < smallest
  let smallest = step
end
if step_next < smallest_next
  let smallest_next = step_next
end
let step = level_5 - level_4
let step_next = next_5 - next_4
if step < smallest
  let smallest = step
end
if step_next < smallest_next
  let smallest_next = step_next
end
let min_step_mv = 1000 * smallest
let chain_min_step_mv = 1000 * smallest_next
let vout_off_mv = 1000 * vout_off
print min_step_mv chain_min_step_mv vout_off_mv
.endc
.end
