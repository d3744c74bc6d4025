* dip.sp  model supply dips at mid-scale input

* -----------------------------------------------------------------------------
* Fixture
* -----------------------------------------------------------------------------
.include header.spice
.include cells.spice

ven     EN 0 {vdd}

* Each instance has its own supply, which falls over 0.1 us at 0.5 us, holds
* its low level for 1 us and is back 0.1 us later.
vsup15  VDD15 0 pwl(0 {vdd} 0.5u {vdd} 0.6u 1.5 1.6u 1.5 1.7u {vdd})
vsup12  VDD12 0 pwl(0 {vdd} 0.5u {vdd} 0.6u 1.2 1.6u 1.2 1.7u {vdd})
vsup09  VDD09 0 pwl(0 {vdd} 0.5u {vdd} 0.6u 0.9 1.6u 0.9 1.7u {vdd})

* dip to 1.5 V
iin15   0 IN15 1.1u
cin15   IN15 0 1p
rin15   IN15 0 50meg
x15     VDD15 0 IN15 EN OUT15 makneuron
rload15 OUT15 0 100k
cload15 OUT15 0 2p

* dip to 1.2 V
iin12   0 IN12 1.1u
cin12   IN12 0 1p
rin12   IN12 0 50meg
x12     VDD12 0 IN12 EN OUT12 makneuron
rload12 OUT12 0 100k
cload12 OUT12 0 2p

* dip to 0.9 V
iin09   0 IN09 1.1u
cin09   IN09 0 1p
rin09   IN09 0 50meg
x09     VDD09 0 IN09 EN OUT09 makneuron
rload09 OUT09 0 100k
cload09 OUT09 0 2p

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
* Every instance starts settled at 1.1 uA from its enabled operating point.
* The nodeset on the labelled nets starts it beside its solution, as in the
* transfer bench.
.options gminsteps=3
.nodeset v(x15.vgt)=1.35 v(x15.ready)={vdd} v(x15.vbn)=0.58 v(x15.vo)=1.03 v(x15.g1)=1.3 v(out15)=1.03 v(in15)=0.6
.nodeset v(x12.vgt)=1.35 v(x12.ready)={vdd} v(x12.vbn)=0.58 v(x12.vo)=1.03 v(x12.g1)=1.3 v(out12)=1.03 v(in12)=0.6
.nodeset v(x09.vgt)=1.35 v(x09.ready)={vdd} v(x09.vbn)=0.58 v(x09.vo)=1.03 v(x09.g1)=1.3 v(out09)=1.03 v(in09)=0.6
.control
save time v(vdd15) v(out15) v(vdd12) v(out12) v(vdd09) v(out09) v(x09.ready) v(x12.ready) v(x15.ready)
tran 10n 4.5u
set wr_singlescale
set wr_vecnames
wrdata dip.txt v(vdd15) v(out15) v(vdd12) v(out12) v(vdd09) v(out09) v(x15.ready) v(x12.ready) v(x09.ready)
.endc
.end
