* step.sp  settling of the fan-out macro after a 0.5 to 1.5 uA input step

* -----------------------------------------------------------------------------
* Fixture
* -----------------------------------------------------------------------------
.param vdd=1.8 vpin=0.6
.include spice/makneuron.spice
.include spice/makneuron_fanout.spice

vsupply VDD 0 {vdd}
ven     ENS 0 {vdd}
ren     ENS EN 1k
iin     0 IN pwl(0 0.5u 5u 0.5u 5.1u 1.5u)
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
.control
tran 5n 25u
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(out)
.endc
.end
