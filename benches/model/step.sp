* step.sp  model input steps while enabled, from zero and between levels

* -----------------------------------------------------------------------------
* Fixture
* -----------------------------------------------------------------------------
.include header.spice
.include cells.spice

vsupply VDD 0 {vdd}
ven     EN 0 {vdd}

* 0 to 0.2 uA
iin02   0 IN02 pwl(0 0 0.5u 0 0.51u 0.2u)
cin02   IN02 0 1p
rin02   IN02 0 50meg
x02     VDD 0 IN02 EN OUT02 makneuron
rload02 OUT02 0 100k
cload02 OUT02 0 2p

* 0 to 0.5 uA
iin05   0 IN05 pwl(0 0 0.5u 0 0.51u 0.5u)
cin05   IN05 0 1p
rin05   IN05 0 50meg
x05     VDD 0 IN05 EN OUT05 makneuron
rload05 OUT05 0 100k
cload05 OUT05 0 2p

* 0 to 1.1 uA
iin11   0 IN11 pwl(0 0 0.5u 0 0.51u 1.1u)
cin11   IN11 0 1p
rin11   IN11 0 50meg
x11     VDD 0 IN11 EN OUT11 makneuron
rload11 OUT11 0 100k
cload11 OUT11 0 2p

* 0 to 2.0 uA
iin20   0 IN20 pwl(0 0 0.5u 0 0.51u 2.0u)
cin20   IN20 0 1p
rin20   IN20 0 50meg
x20     VDD 0 IN20 EN OUT20 makneuron
rload20 OUT20 0 100k
cload20 OUT20 0 2p

* 0.5 to 1.5 uA
iinup   0 INUP pwl(0 0.5u 0.5u 0.5u 0.51u 1.5u)
cinup   INUP 0 1p
rinup   INUP 0 50meg
xup     VDD 0 INUP EN OUTUP makneuron
rloadup OUTUP 0 100k
cloadup OUTUP 0 2p

* 1.5 to 0.5 uA
iindn   0 INDN pwl(0 1.5u 0.5u 1.5u 0.51u 0.5u)
cindn   INDN 0 1p
rindn   INDN 0 50meg
xdn     VDD 0 INDN EN OUTDN makneuron
rloaddn OUTDN 0 100k
cloaddn OUTDN 0 2p

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
* Every instance starts from its enabled operating point. In a run at tt an
* instance woken 7 us before its step from zero gave the same response
* within 0.2 mV. The steps take 10 ns and start at 0.5 us. The nodeset on
* the labelled nets starts the operating point beside its solution, as in
* the transfer bench.
.options gminsteps=3
.nodeset v(x02.vgt)=1.35 v(x02.ready)={vdd} v(x02.vbn)=0.58 v(x02.vo)=0.83 v(x02.g1)=1.3 v(out02)=0.83 v(in02)=0.6
.nodeset v(x05.vgt)=1.35 v(x05.ready)={vdd} v(x05.vbn)=0.58 v(x05.vo)=0.83 v(x05.g1)=1.3 v(out05)=0.83 v(in05)=0.6
.nodeset v(x11.vgt)=1.35 v(x11.ready)={vdd} v(x11.vbn)=0.58 v(x11.vo)=0.83 v(x11.g1)=1.3 v(out11)=0.83 v(in11)=0.6
.nodeset v(x20.vgt)=1.35 v(x20.ready)={vdd} v(x20.vbn)=0.58 v(x20.vo)=0.83 v(x20.g1)=1.3 v(out20)=0.83 v(in20)=0.6
.nodeset v(xup.vgt)=1.35 v(xup.ready)={vdd} v(xup.vbn)=0.58 v(xup.vo)=0.90 v(xup.g1)=1.3 v(outup)=0.90 v(inup)=0.6
.nodeset v(xdn.vgt)=1.35 v(xdn.ready)={vdd} v(xdn.vbn)=0.58 v(xdn.vo)=1.11 v(xdn.g1)=1.3 v(outdn)=1.11 v(indn)=0.6
.control
save time v(out02) v(out05) v(out11) v(out20) v(outup) v(outdn)
tran 10n 5u
set wr_singlescale
set wr_vecnames
wrdata step.txt v(out02) v(out05) v(out11) v(out20) v(outup) v(outdn)
.endc
.end
