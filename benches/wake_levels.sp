* wake_levels.sp  wake from zero bias at four input levels

* -----------------------------------------------------------------------------
* Fixture
* -----------------------------------------------------------------------------
.param vdd=1.8
.include spice/makneuron.spice

ven     ENS 0 pwl(0 0 1u 0 1.001u {vdd})

* Each level has its own supply, so its supply current is measured alone.

* 0 uA
vsupz   VDDZ 0 {vdd}
renz    ENS ENZ 1k
iinz    0 INZ 0
cinz    INZ 0 1p
rinz    INZ 0 50meg
xzero   VDDZ 0 INZ ENZ OUTZ makneuron
rloadz  OUTZ 0 100k
cloadz  OUTZ 0 2p

* 0.2 uA
vsupl   VDDL 0 {vdd}
renl    ENS ENL 1k
iinl    0 INL 0.2u
cinl    INL 0 1p
rinl    INL 0 50meg
xlow    VDDL 0 INL ENL OUTL makneuron
rloadl  OUTL 0 100k
cloadl  OUTL 0 2p

* 1.1 uA
vsupm   VDDM 0 {vdd}
renm    ENS ENM 1k
iinm    0 INM 1.1u
cinm    INM 0 1p
rinm    INM 0 50meg
xmid    VDDM 0 INM ENM OUTM makneuron
rloadm  OUTM 0 100k
cloadm  OUTM 0 2p

* 2.0 uA
vsuph   VDDH 0 {vdd}
renh    ENS ENH 1k
iinh    0 INH 2.0u
cinh    INH 0 1p
rinh    INH 0 50meg
xhigh   VDDH 0 INH ENH OUTH makneuron
rloadh  OUTH 0 100k
cloadh  OUTH 0 2p

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
* Every level wakes from its disabled state, and its final value is checked
* against the enabled operating point, so that a slow drift is not taken for
* settling. The supply current alternates by about 2.8 uA from one time step
* to the next, an artefact of trapezoidal integration: with method=gear this
* deck gives a flat 38.19 uA at 2.0 uA, tt, 5 to 5.3 us, against 36.8 and
* 39.6 uA in turn. The post script reads it only through 100 ns means and
* integrals.
.control
* wake from the disabled state
save time v(vddz)
save v(enz) v(outz) i(vsupz) v(xzero.vgt) v(xzero.ready)
save v(enl) v(outl) i(vsupl) v(xlow.vgt)  v(xlow.ready)
save v(enm) v(outm) i(vsupm) v(xmid.vgt)  v(xmid.ready)
save v(enh) v(outh) i(vsuph) v(xhigh.vgt) v(xhigh.ready)
tran 5n 12u

let idd_zero = -i(vsupz)
let idd_low  = -i(vsupl)
let idd_mid  = -i(vsupm)
let idd_high = -i(vsuph)
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(vddz) v(enz) v(outz) idd_zero v(xzero.vgt) v(xzero.ready) v(enl) v(outl) idd_low v(xlow.vgt) v(xlow.ready) v(enm) v(outm) idd_mid v(xmid.vgt) v(xmid.ready) v(enh) v(outh) idd_high v(xhigh.vgt) v(xhigh.ready)
.endc
.end
