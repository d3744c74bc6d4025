* compliance.sp  copy current against its pin voltage

* -----------------------------------------------------------------------------
* Fixture
* -----------------------------------------------------------------------------
.param vdd=1.8 vpin=0.6
.include spice/makneuron.spice
.include spice/makneuron_fanout.spice

vsupply VDD 0 {vdd}
ven     ENS 0 {vdd}
ren     ENS EN 1k
iin     0 IN 2.0u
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
* COPY0 is moved to 0.3 V and to VDD - 0.5 V at each input level, and its
* change from 0.6 V is printed over the full-scale copy at 0.6 V. The copies'
* regulating amplifier makes Newton miss most operating points, so they go to
* source stepping, and the iteration limits are raised to keep them out of
* transient operating points.
.options gminsteps=3 reltol=1e-5 itl1=500 itl2=500
.nodeset v(xdut.vgt)=1.35 v(xdut.ready)={vdd} v(xdut.vbn)=0.58 v(xdut.xcore.vo)=0.83 v(xdut.xcore.g1)=1.3 v(out)=0.83 v(in)=0.6
.control
let pin = @vcopy1[dc]
let top = @vsupply[dc] - 0.5
set pin = "$&pin"
set top = "$&top"
alter iin dc=2.0u
op
let full = i(vcopy0)
set full = "$&full"
foreach level 2.0u 1.1u 0.2u
  alter iin dc=$level
  alter vcopy0 dc=$pin
  op
  let nominal = i(vcopy0)
  set nominal = "$&nominal"
  alter vcopy0 dc=0.3
  op
  let compliance_pct = 100 * (i(vcopy0) - $nominal) / $full
  print compliance_pct
  alter vcopy0 dc=$top
  op
  let compliance_pct = 100 * (i(vcopy0) - $nominal) / $full
  print compliance_pct
end
.endc
.end
