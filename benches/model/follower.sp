* follower.sp  model follower, OUT against a forced VO

* -----------------------------------------------------------------------------
* Fixture
* -----------------------------------------------------------------------------
.include header.spice
.include cells.spice

vsupply VDD 0 {vdd}
ven     ENS 0 {vdd}
ren     ENS EN 1k
iin     0 IN 1.1u
cin     IN 0 1p
rin     IN 0 50meg
xdut    VDD 0 IN EN OUT makneuron
rload   OUT 0 100k
cload   OUT 0 2p

* The source on the labelled net takes the mirror's current, so the follower
* sees VO alone.
vforce  xdut.vo 0 1.0

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
* The nodeset and tight reltol start the sweep beside its solution, as in
* the transfer bench. VO is forced, so it takes no nodeset.
.options gminsteps=3 reltol=1e-5
.nodeset v(xdut.vgt)=1.35 v(xdut.ready)={vdd} v(xdut.vbn)=0.58 v(xdut.g1)=1.3 v(out)=0.83 v(in)=0.6
.control
dc vforce 0.70 1.40 10m
set wr_singlescale
set wr_vecnames
wrdata follower.txt v(out)
.endc
.end
