* transfer.sp  OUT of the fan-out macro against input current

* -----------------------------------------------------------------------------
* Fixture
* -----------------------------------------------------------------------------
.param vdd=1.8 vpin=0.6
.include spice/makneuron.spice
.include spice/makneuron_fanout.spice

vsupply VDD 0 {vdd}
ven     ENS 0 pwl(0 0 1u 0 1.001u {vdd})
ren     ENS EN 1k
iin     0 IN pwl(0 2.0u 16u 2.0u 16.01u 1.95u 18u 1.95u 18.01u 1.9u 20u 1.9u
+ 20.01u 1.85u 22u 1.85u 22.01u 1.8u 24u 1.8u 24.01u 1.75u 26u 1.75u
+ 26.01u 1.7u 28u 1.7u 28.01u 1.65u 30u 1.65u 30.01u 1.6u 32u 1.6u
+ 32.01u 1.55u 34u 1.55u 34.01u 1.5u 36u 1.5u 36.01u 1.45u 38u 1.45u
+ 38.01u 1.4u 40u 1.4u 40.01u 1.35u 42u 1.35u 42.01u 1.3u 44u 1.3u
+ 44.01u 1.25u 46u 1.25u 46.01u 1.2u 48u 1.2u 48.01u 1.15u 50u 1.15u
+ 50.01u 1.1u 52u 1.1u 52.01u 1.05u 54u 1.05u 54.01u 1.0u 56u 1.0u
+ 56.01u 0.95u 58u 0.95u 58.01u 0.9u 60u 0.9u 60.01u 0.85u 62u 0.85u
+ 62.01u 0.8u 64u 0.8u 64.01u 0.75u 66u 0.75u 66.01u 0.7u 68u 0.7u
+ 68.01u 0.65u 70u 0.65u 70.01u 0.6u 72u 0.6u 72.01u 0.55u 74u 0.55u
+ 74.01u 0.5u 76u 0.5u 76.01u 0.45u 78u 0.45u 78.01u 0.4u 80u 0.4u
+ 80.01u 0.35u 82u 0.35u 82.01u 0.3u 84u 0.3u 84.01u 0.25u 86u 0.25u
+ 86.01u 0.2u)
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
* The macro wakes from its disabled state at full scale and is held there
* 15 us after EN. The input then falls to 0.2 uA in steps of 0.05 uA, each
* held 2 us, and OUT is read at the end of each level. A DC sweep of the same
* points needed source stepping at most of them, because of the copies'
* regulating amplifier, and took 50 s a run at tt.
.options reltol=1e-5
.control
save v(out)
tran 20n 88u 0 100n

* levels
let count = 37
let current_level = vector(count)
let out_level = vector(count)
let index = 0
while index < count
  let sample = 2u * index + 15.99u
  meas tran out_at find v(out) at=$&sample
  let current_level[index] = 2.0e-6 - 0.05e-6 * index
  let out_level[index] = out_at
  unlet out_at
  let index = index + 1
end

* table in the form of a falling DC sweep
setplot new
let i-sweep = tran1.current_level
let out = tran1.out_level
setscale i-sweep
set wr_singlescale
set wr_vecnames
wrdata transfer.txt out
.endc
.end
