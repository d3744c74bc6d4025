* rout.sp  model output resistance at mid-scale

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
itest   0 OUT dc 0 ac 1

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
* One point at 1 kHz, where the specification reads the output resistance. The
* load is in parallel, which lowers the figure by 0.05 % at most.
* The drawn core's sweep falls through gmin and source stepping from
* nothing. The nodeset and tight reltol start it beside its solution, as in
* the transfer bench.
.options gminsteps=3 reltol=1e-5
.nodeset v(xdut.vgt)=1.35 v(xdut.ready)={vdd} v(xdut.vbn)=0.58 v(xdut.vo)=0.83 v(xdut.g1)=1.3 v(out)=0.83 v(in)=0.6
.control
ac lin 1 1k 1k
let zout = mag(v(out))
set wr_singlescale
set wr_vecnames
wrdata rout.txt zout
.endc
.end
