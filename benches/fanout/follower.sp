* follower.sp  follower error and output copies over the input range

* -----------------------------------------------------------------------------
* Fixture
* -----------------------------------------------------------------------------
.param vdd=1.8 vpin=0.6
.include spice/makneuron.spice
.include spice/makneuron_fanout.spice

vsupply VDD 0 {vdd}
ven     ENS 0 pwl(0 0 1u 0 1.001u {vdd})
ren     ENS EN 1k
iin     0 IN pwl(0 2.0u 16u 2.0u 16.01u 1.9u 18u 1.9u 18.01u 1.8u 20u 1.8u
+ 20.01u 1.7u 22u 1.7u 22.01u 1.6u 24u 1.6u 24.01u 1.5u 26u 1.5u 26.01u 1.4u
+ 28u 1.4u 28.01u 1.3u 30u 1.3u 30.01u 1.2u 32u 1.2u 32.01u 1.1u 34u 1.1u
+ 34.01u 1.0u 36u 1.0u 36.01u 0.9u 38u 0.9u 38.01u 0.8u 40u 0.8u 40.01u 0.7u
+ 42u 0.7u 42.01u 0.6u 44u 0.6u 44.01u 0.5u 46u 0.5u 46.01u 0.4u 54u 0.4u
+ 54.01u 0.3u 62u 0.3u 62.01u 0.2u 70u 0.2u 70.01u 0.1u 78u 0.1u 78.01u 0.0u)
cin     IN 0 1p
rin     IN 0 50meg
xdut    VDD 0 IN EN OUT COPY0 COPY1 COPY2 COPY3 makneuron_fanout
rload   OUT 0 100k
cload   OUT 0 2p

* copy pins at a summing node's level
vcopy0  COPY0 0 {vpin}
vcopy1  COPY1 0 {vpin}
vcopy2  COPY2 0 {vpin}
vcopy3  COPY3 0 {vpin}
ccopy0  COPY0 0 1p
ccopy1  COPY1 0 1p
ccopy2  COPY2 0 1p
ccopy3  COPY3 0 1p

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
* The macro wakes from its disabled state at full scale, whose operating
* point solves directly, and the input then falls to zero in steps of 0.1 uA.
* Every level is read at its end. A DC sweep of the same levels needed source
* stepping at most points, because of the copies' regulating amplifier, and
* took 45 to 120 s a run, and an operating point at full scale fell into a
* transient one in 16 of 60 mismatch samples at tt. Full scale is held 15 us
* after EN, 1.9 to 0.5 uA 2 us each, and 0.4 to 0.1 uA 8 us each, since the
* copies settle slowly at low current (5.7 nA short of the DC value at 0.1 uA
* after 2 us, tt). Zero input comes last and is held 20 us, since VO leaves
* the follower's range there and the summing node is slow to settle.
* Gear integration, because trapezoidal integration leaves an alternating
* error in the pin sources' currents from the copies' drain junctions.
.options reltol=1e-5 method=gear
.control
save v(out) v(xdut.xcore.vo) i(vcopy0) i(vcopy1) i(vcopy2) i(vcopy3)
tran 20n 98u 0 100n

* levels
let count = 21
compose ends values 16u 18u 20u 22u 24u 26u 28u 30u 32u 34u 36u 38u 40u 42u 44u 46u 54u 62u 70u 78u 98u
let current_level = vector(count)
let out_level = vector(count)
let vo_level = vector(count)
let copy0_level = vector(count)
let copy1_level = vector(count)
let copy2_level = vector(count)
let copy3_level = vector(count)
let index = 0
while index < count
  let sample = ends[index] - 10n
  meas tran out_at find v(out) at=$&sample
  meas tran vo_at find v(xdut.xcore.vo) at=$&sample
  meas tran copy0_at find i(vcopy0) at=$&sample
  meas tran copy1_at find i(vcopy1) at=$&sample
  meas tran copy2_at find i(vcopy2) at=$&sample
  meas tran copy3_at find i(vcopy3) at=$&sample
  let current_level[index] = 2.0e-6 - 0.1e-6 * index
  let out_level[index] = out_at
  let vo_level[index] = vo_at
  let copy0_level[index] = copy0_at
  let copy1_level[index] = copy1_at
  let copy2_level[index] = copy2_at
  let copy3_level[index] = copy3_at
  unlet out_at vo_at copy0_at copy1_at copy2_at copy3_at
  let index = index + 1
end

* tables in the form of a falling DC sweep
setplot new
let i-sweep = tran1.current_level
let out = tran1.out_level
let vo = tran1.vo_level
let copy0 = tran1.copy0_level
let copy1 = tran1.copy1_level
let copy2 = tran1.copy2_level
let copy3 = tran1.copy3_level
setscale i-sweep
set wr_singlescale
set wr_vecnames
wrdata follower.txt out vo
wrdata copies.txt out copy0 copy1 copy2 copy3
.endc
.end
