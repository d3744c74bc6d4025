* follower.sp  follower error and output copies over the input range

* -----------------------------------------------------------------------------
* Fixture
* -----------------------------------------------------------------------------
.param vdd=1.8 vpin=0.6
.include spice/makneuron.spice
.include spice/makneuron_fanout.spice

vsupply VDD 0 {vdd}
ven     ENS 0 {vdd}
ren     ENS EN 1k
iin     0 IN pwl(0 2.0u 2u 2.0u 2.01u 1.9u 4u 1.9u 4.01u 1.8u 6u 1.8u
+ 6.01u 1.7u 8u 1.7u 8.01u 1.6u 10u 1.6u 10.01u 1.5u 12u 1.5u 12.01u 1.4u
+ 14u 1.4u 14.01u 1.3u 16u 1.3u 16.01u 1.2u 18u 1.2u 18.01u 1.1u 20u 1.1u
+ 20.01u 1.0u 22u 1.0u 22.01u 0.9u 24u 0.9u 24.01u 0.8u 26u 0.8u 26.01u 0.7u
+ 28u 0.7u 28.01u 0.6u 30u 0.6u 30.01u 0.5u 32u 0.5u 32.01u 0.4u 40u 0.4u
+ 40.01u 0.3u 48u 0.3u 48.01u 0.2u 56u 0.2u 56.01u 0.1u 64u 0.1u 64.01u 0.0u)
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
* The input falls from full scale to zero in steps of 0.1 uA, and every level
* is read at its end. Levels from 2.0 to 0.5 uA are held 2 us. The copies
* settle more slowly at low current (5.7 nA short of the DC value at 0.1 uA
* after 2 us, tt), so 0.4 to 0.1 uA are held 8 us and zero input 20 us. A DC sweep of the
* same levels needed source stepping at most points, because of the copies'
* regulating amplifier, and took 45 to 120 s a run. Zero input comes last,
* since VO leaves the follower's range there and the summing node is slow to
* settle.
.options reltol=1e-5
.nodeset v(xdut.vgt)=1.35 v(xdut.ready)={vdd} v(xdut.vbn)=0.58 v(xdut.xcore.vo)=1.0 v(xdut.xcore.g1)=1.3 v(out)=1.0 v(in)=0.6
.control
save v(out) v(xdut.xcore.vo) i(vcopy0) i(vcopy1) i(vcopy2) i(vcopy3)
tran 20n 84u 0 100n

* levels
let count = 21
compose ends values 2u 4u 6u 8u 10u 12u 14u 16u 18u 20u 22u 24u 26u 28u 30u 32u 40u 48u 56u 64u 84u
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
