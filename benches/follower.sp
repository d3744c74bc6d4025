* follower.sp  follower error over the transfer curve

* -----------------------------------------------------------------------------
* Fixture
* -----------------------------------------------------------------------------
.param vdd=1.8
.include spice/makneuron.spice

vsupply VDD 0 {vdd}
ven     ENS 0 {vdd}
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
* Started from nothing, the first point of the drawn core's sweep fell
* through gmin and source stepping into a transient operating point, and the
* points after it settled only within the default reltol, about 0.5 mV off.
* The nodeset on the labelled nets starts the sweep beside its solution, and
* the tight reltol holds every point within a few microvolts of the one that
* source stepping reaches alone. Three spice3 gmin steps hand a point that
* Newton misses to source stepping at once.
.options gminsteps=3 reltol=1e-5
.nodeset v(xdut.vgt)=1.35 v(xdut.ready)={vdd} v(xdut.vbn)=0.58 v(xdut.vo)=0.83 v(xdut.g1)=1.3 v(out)=0.83 v(in)=0.6
.control
dc iin 0.2u 2.0u 0.05u
set wr_singlescale
set wr_vecnames
wrdata follower.txt v(out) v(xdut.vo)
.endc
.end
