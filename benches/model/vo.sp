* vo.sp  model table, VO against input current

* -----------------------------------------------------------------------------
* Fixture
* -----------------------------------------------------------------------------
.include header.spice
.include cells.spice

vsupply VDD 0 {vdd}
ven     ENS 0 {vdd}
ren     ENS EN 1k
iin     0 IN 0
cin     IN 0 1p
rin     IN 0 50meg
xdut    VDD 0 IN EN OUT makneuron
rload   OUT 0 100k
cload   OUT 0 2p

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
* The table runs from zero in 50 nA steps, so its low end is simulated points.
* The drawn core's sweep falls through gmin and source stepping from
* nothing. The nodeset and tight reltol start it beside its solution, as in
* the transfer bench.
.options gminsteps=3 reltol=1e-5
.nodeset v(xdut.vgt)=1.35 v(xdut.ready)={vdd} v(xdut.vbn)=0.58 v(xdut.vo)=0.83 v(xdut.g1)=1.3 v(out)=0.83 v(in)=0.6
.control
dc iin 0 2.0u 50n
set wr_singlescale
set wr_vecnames
wrdata vo.txt v(xdut.vo)
.endc
.end
