* loop.sp  follower loop of the fan-out macro, three input levels

* -----------------------------------------------------------------------------
* Fixture
* -----------------------------------------------------------------------------
.param vdd=1.8 vpin=0.6
.include spice/makneuron.spice

vsupply VDD 0 {vdd}
ven     ENS 0 {vdd}
ren     ENS EN 1k
iin     0 IN 1.1u
cin     IN 0 1p
rin     IN 0 50meg
xdut    VDD 0 IN EN OUT INN makneuron_open
rload   OUT 0 100k
cload   OUT 0 2p

* Only the core with the strap left out breaks the follower's loop, and its
* bias and enable nets are not on pins. The copies on OUT take theirs from a
* second core at the same level, so OUT carries the copies' load as it does
* in the fan-out macro.
renr    ENS ENR 1k
iinr    0 INR 1.1u
cinr    INR 0 1p
rinr    INR 0 50meg
xtaps   VDD 0 INR ENR OUTR VGT VBP VBN READY ENB ENI makneuron_taps
rloadr  OUTR 0 100k
cloadr  OUTR 0 2p
xcopies VDD 0 OUT VGT VBP VBN READY ENB ENI COPY0 COPY1 COPY2 COPY3 output_copies

* copy pins at a summing node's level
vcopy0  COPY0 0 {vpin}
vcopy1  COPY1 0 {vpin}
vcopy2  COPY2 0 {vpin}
vcopy3  COPY3 0 {vpin}
ccopy0  COPY0 0 1p
ccopy1  COPY1 0 1p
ccopy2  COPY2 0 1p
ccopy3  COPY3 0 1p

* loop break
* A series source injects the AC test signal between OUT and INN and closes
* the loop at DC, so the operating point is the closed follower's.
vinj    INN OUT dc 0 ac 1

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
* The copies' regulating amplifier makes Newton miss the operating points, so
* they start beside the solution and the iteration limits are raised.
.options gminsteps=3 reltol=1e-5 itl1=500 itl2=500
.nodeset v(xdut.vgt)=1.35 v(xdut.ready)={vdd} v(xdut.vbn)=0.58 v(out)=1.03 v(inn)=1.03 v(in)=0.6
+ v(vgt)=1.35 v(ready)={vdd} v(vbn)=0.58 v(outr)=1.03 v(inr)=0.6
* A failed measure keeps its old value, so both are dropped after each level
* and a miss at the next one stops the run.
.control
set wr_singlescale
set wr_vecnames
foreach level 0.2u 1.1u 2.0u
  alter iin dc=$level
  alter iinr dc=$level
  ac dec 40 10 1g
  let gain = -v(out) / v(inn)
  let gain_db = db(gain)
  let phase_deg = 180 / pi * cph(gain)
  wrdata loop_{$level}.txt gain_db phase_deg
  meas ac f_unity when gain_db=0 fall=1
  meas ac phase_unity find phase_deg at=f_unity
  let pm_deg = 180 + phase_unity
  let f_unity_mhz = f_unity / 1e6
  print pm_deg f_unity_mhz
  unlet f_unity phase_unity
end
.endc
.end
