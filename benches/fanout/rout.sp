* rout.sp  output resistance of the fan-out macro at mid-scale

* -----------------------------------------------------------------------------
* Fixture
* -----------------------------------------------------------------------------
.param vdd=1.8 vpin=0.6
.include spice/makneuron.spice
.include spice/makneuron_fanout.spice

vsupply VDD 0 {vdd}
ven     ENS 0 {vdd}
ren     ENS EN 1k
iin     0 IN 1.1u
cin     IN 0 1p
rin     IN 0 50meg
xdut    VDD 0 IN EN OUT COPY0 COPY1 COPY2 COPY3 makneuron_fanout
rload   OUT 0 100k
cload   OUT 0 2p
itest   0 OUT dc 0 ac 1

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
* The copies' regulating amplifier makes Newton miss the operating point, so
* it starts beside the solution and the iteration limits are raised.
.options gminsteps=3 reltol=1e-5 itl1=500 itl2=500
.nodeset v(xdut.vgt)=1.35 v(xdut.ready)={vdd} v(xdut.vbn)=0.58 v(xdut.xcore.vo)=1.03 v(xdut.xcore.g1)=1.3 v(out)=1.03 v(in)=0.6
.control
ac dec 20 100 100k
let zout = mag(v(out))
meas ac rout_ohm find zout at=1k
.endc
.end
