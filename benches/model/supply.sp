* supply.sp  model supply dependence of OUT at five input levels

* -----------------------------------------------------------------------------
* Fixture
* -----------------------------------------------------------------------------
.include header.spice
.include cells.spice

* The supply holds the corner's value for 2 us, ramps to 1.62 V over 10 us,
* holds for 2 us, ramps to 1.98 V over 10 us and holds for 2 us. EN follows
* the supply.
vsupply VDD 0 pwl(0 {vdd} 2u {vdd} 12u 1.62 14u 1.62 24u 1.98 26u 1.98)

* 0 uA
ren00   VDD EN00 1k
iin00   0 IN00 0
cin00   IN00 0 1p
rin00   IN00 0 50meg
x00     VDD 0 IN00 EN00 OUT00 makneuron
rload00 OUT00 0 100k
cload00 OUT00 0 2p

* 0.2 uA
ren02   VDD EN02 1k
iin02   0 IN02 0.2u
cin02   IN02 0 1p
rin02   IN02 0 50meg
x02     VDD 0 IN02 EN02 OUT02 makneuron
rload02 OUT02 0 100k
cload02 OUT02 0 2p

* 0.5 uA
ren05   VDD EN05 1k
iin05   0 IN05 0.5u
cin05   IN05 0 1p
rin05   IN05 0 50meg
x05     VDD 0 IN05 EN05 OUT05 makneuron
rload05 OUT05 0 100k
cload05 OUT05 0 2p

* 1.1 uA
ren11   VDD EN11 1k
iin11   0 IN11 1.1u
cin11   IN11 0 1p
rin11   IN11 0 50meg
x11     VDD 0 IN11 EN11 OUT11 makneuron
rload11 OUT11 0 100k
cload11 OUT11 0 2p

* 2.0 uA
ren20   VDD EN20 1k
iin20   0 IN20 2.0u
cin20   IN20 0 1p
rin20   IN20 0 50meg
x20     VDD 0 IN20 EN20 OUT20 makneuron
rload20 OUT20 0 100k
cload20 OUT20 0 2p

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
* A DC sweep at 1.62 V falls into transient operating points (see the design
* note on the DC sweeps), so the supply is ramped in a transient instead and
* OUT is read at the end of each hold. On the ramp OUT runs 2.4 mV off its
* held value at 0 uA (tt), which the holds remove. Every instance
* starts from its enabled operating point at the corner's supply. The nodeset
* on the labelled nets starts it beside its solution, as in the transfer bench.
.options gminsteps=3
.nodeset v(x00.vgt)=1.35 v(x00.ready)={vdd} v(x00.vbn)=0.58 v(x00.vo)=0.78 v(x00.g1)=1.3 v(out00)=0.78 v(in00)=0.6
.nodeset v(x02.vgt)=1.35 v(x02.ready)={vdd} v(x02.vbn)=0.58 v(x02.vo)=0.83 v(x02.g1)=1.3 v(out02)=0.83 v(in02)=0.6
.nodeset v(x05.vgt)=1.35 v(x05.ready)={vdd} v(x05.vbn)=0.58 v(x05.vo)=0.90 v(x05.g1)=1.3 v(out05)=0.90 v(in05)=0.6
.nodeset v(x11.vgt)=1.35 v(x11.ready)={vdd} v(x11.vbn)=0.58 v(x11.vo)=1.03 v(x11.g1)=1.3 v(out11)=1.03 v(in11)=0.6
.nodeset v(x20.vgt)=1.35 v(x20.ready)={vdd} v(x20.vbn)=0.58 v(x20.vo)=1.22 v(x20.g1)=1.3 v(out20)=1.22 v(in20)=0.6
.control
save time v(vdd) v(out00) v(out02) v(out05) v(out11) v(out20)
tran 100n 26u
set wr_singlescale
set wr_vecnames
wrdata supply.txt v(vdd) v(out00) v(out02) v(out05) v(out11) v(out20)
.endc
.end
