* wake_drop.sp  enable dropped during a wake, then restored

* -----------------------------------------------------------------------------
* Fixture
* -----------------------------------------------------------------------------
.param vdd=1.8
.include spice/makneuron.spice

vsupply VDD 0 {vdd}

* EN low 0.1 us into the wake
ven1    ENS1 0 pwl(0 0 1u 0 1.001u {vdd} 1.1u {vdd} 1.101u 0 1.3u 0 1.301u {vdd})
ren1    ENS1 EN1 1k
iin1    0 IN1 2.0u
cin1    IN1 0 1p
rin1    IN1 0 50meg
xdrop1  VDD 0 IN1 EN1 OUT1 makneuron
rload1  OUT1 0 100k
cload1  OUT1 0 2p

* EN low 0.3 us into the wake
ven3    ENS3 0 pwl(0 0 1u 0 1.001u {vdd} 1.3u {vdd} 1.301u 0 1.5u 0 1.501u {vdd})
ren3    ENS3 EN3 1k
iin3    0 IN3 2.0u
cin3    IN3 0 1p
rin3    IN3 0 50meg
xdrop3  VDD 0 IN3 EN3 OUT3 makneuron
rload3  OUT3 0 100k
cload3  OUT3 0 2p

* EN low 0.5 us into the wake
ven5    ENS5 0 pwl(0 0 1u 0 1.001u {vdd} 1.5u {vdd} 1.501u 0 1.7u 0 1.701u {vdd})
ren5    ENS5 EN5 1k
iin5    0 IN5 2.0u
cin5    IN5 0 1p
rin5    IN5 0 50meg
xdrop5  VDD 0 IN5 EN5 OUT5 makneuron
rload5  OUT5 0 100k
cload5  OUT5 0 2p

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
* Every node starts from its disabled state, and IN is held at 2.0 uA, where
* VO rides highest. The start-up and ready nodes of the bias carry the
* extracted netlist's names (xbias_na and so on), so the deck runs on the
* drawn core only.
.control
save time v(vdd)
save v(en1) v(out1) v(xdrop1.vo) v(xdrop1.g1) v(xdrop1.vgt) v(xdrop1.xbias_na) v(xdrop1.xbias_nb) v(xdrop1.xbias_ns) v(xdrop1.xbias_sn) v(xdrop1.xbias_cmp) v(xdrop1.xbias_x) v(xdrop1.xbias_xb)
save v(en3) v(out3) v(xdrop3.vo) v(xdrop3.g1) v(xdrop3.vgt) v(xdrop3.xbias_na) v(xdrop3.xbias_nb) v(xdrop3.xbias_ns) v(xdrop3.xbias_sn) v(xdrop3.xbias_cmp) v(xdrop3.xbias_x) v(xdrop3.xbias_xb)
save v(en5) v(out5) v(xdrop5.vo) v(xdrop5.g1) v(xdrop5.vgt) v(xdrop5.xbias_na) v(xdrop5.xbias_nb) v(xdrop5.xbias_ns) v(xdrop5.xbias_sn) v(xdrop5.xbias_cmp) v(xdrop5.xbias_x) v(xdrop5.xbias_xb)
tran 5n 12u
set wr_singlescale
set wr_vecnames
wrdata drop.txt v(vdd) v(en1) v(out1) v(xdrop1.vo) v(xdrop1.g1) v(xdrop1.vgt) v(xdrop1.xbias_na) v(xdrop1.xbias_nb) v(xdrop1.xbias_ns) v(xdrop1.xbias_sn) v(xdrop1.xbias_cmp) v(xdrop1.xbias_x) v(xdrop1.xbias_xb) v(en3) v(out3) v(xdrop3.vo) v(xdrop3.g1) v(xdrop3.vgt) v(xdrop3.xbias_na) v(xdrop3.xbias_nb) v(xdrop3.xbias_ns) v(xdrop3.xbias_sn) v(xdrop3.xbias_cmp) v(xdrop3.xbias_x) v(xdrop3.xbias_xb) v(en5) v(out5) v(xdrop5.vo) v(xdrop5.g1) v(xdrop5.vgt) v(xdrop5.xbias_na) v(xdrop5.xbias_nb) v(xdrop5.xbias_ns) v(xdrop5.xbias_sn) v(xdrop5.xbias_cmp) v(xdrop5.xbias_x) v(xdrop5.xbias_xb)
.endc
.end
