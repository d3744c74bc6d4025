* rewake.sp  enable dropped after a settled wake, then restored

* -----------------------------------------------------------------------------
* Fixture
* -----------------------------------------------------------------------------
.param vdd=1.8
.include spice/makneuron.spice

vsupply VDD 0 {vdd}

* 0 uA, EN low 0.2 us after settling
venz2   ENSz2 0 pwl(0 0 1u 0 1.001u {vdd} 6u {vdd} 6.001u 0 6.2u 0 6.201u {vdd})
renz2   ENSz2 ENz2 1k
iinz2   0 INz2 0
cinz2   INz2 0 1p
rinz2   INz2 0 50meg
xz2     VDD 0 INz2 ENz2 OUTz2 makneuron
rloadz2 OUTz2 0 100k
cloadz2 OUTz2 0 2p

* 0 uA, EN low 1 us after settling
venz10   ENSz10 0 pwl(0 0 1u 0 1.001u {vdd} 6u {vdd} 6.001u 0 7u 0 7.001u {vdd})
renz10   ENSz10 ENz10 1k
iinz10   0 INz10 0
cinz10   INz10 0 1p
rinz10   INz10 0 50meg
xz10     VDD 0 INz10 ENz10 OUTz10 makneuron
rloadz10 OUTz10 0 100k
cloadz10 OUTz10 0 2p

* 0 uA, EN low 4 us after settling
venz40   ENSz40 0 pwl(0 0 1u 0 1.001u {vdd} 6u {vdd} 6.001u 0 10u 0 10.001u {vdd})
renz40   ENSz40 ENz40 1k
iinz40   0 INz40 0
cinz40   INz40 0 1p
rinz40   INz40 0 50meg
xz40     VDD 0 INz40 ENz40 OUTz40 makneuron
rloadz40 OUTz40 0 100k
cloadz40 OUTz40 0 2p

* 2.0 uA, EN low 0.2 us after settling
venh2   ENSh2 0 pwl(0 0 1u 0 1.001u {vdd} 6u {vdd} 6.001u 0 6.2u 0 6.201u {vdd})
renh2   ENSh2 ENh2 1k
iinh2   0 INh2 2.0u
cinh2   INh2 0 1p
rinh2   INh2 0 50meg
xh2     VDD 0 INh2 ENh2 OUTh2 makneuron
rloadh2 OUTh2 0 100k
cloadh2 OUTh2 0 2p

* 2.0 uA, EN low 1 us after settling
venh10   ENSh10 0 pwl(0 0 1u 0 1.001u {vdd} 6u {vdd} 6.001u 0 7u 0 7.001u {vdd})
renh10   ENSh10 ENh10 1k
iinh10   0 INh10 2.0u
cinh10   INh10 0 1p
rinh10   INh10 0 50meg
xh10     VDD 0 INh10 ENh10 OUTh10 makneuron
rloadh10 OUTh10 0 100k
cloadh10 OUTh10 0 2p

* 2.0 uA, EN low 4 us after settling
venh40   ENSh40 0 pwl(0 0 1u 0 1.001u {vdd} 6u {vdd} 6.001u 0 10u 0 10.001u {vdd})
renh40   ENSh40 ENh40 1k
iinh40   0 INh40 2.0u
cinh40   INh40 0 1p
rinh40   INh40 0 50meg
xh40     VDD 0 INh40 ENh40 OUTh40 makneuron
rloadh40 OUTh40 0 100k
cloadh40 OUTh40 0 2p

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
* Each instance wakes from its disabled state at 1 us, has settled when EN
* falls at 6 us, and wakes again 0.2, 1 or 4 us later. The start-up and ready
* nodes carry the extracted netlist's names, so the deck runs on the drawn
* core only. The 20 ns print step bounds the internal step, which halves the
* run time against 5 ns and moves the wake time by about 10 ns.
.control
save time v(vdd)
save v(enz2) v(outz2) v(xz2.vo) v(xz2.g1) v(xz2.vgt) v(xz2.xbias_na) v(xz2.xbias_nb) v(xz2.xbias_ns) v(xz2.xbias_sn) v(xz2.xbias_cmp) v(xz2.xbias_x) v(xz2.xbias_xb)
save v(enz10) v(outz10) v(xz10.vo) v(xz10.g1) v(xz10.vgt) v(xz10.xbias_na) v(xz10.xbias_nb) v(xz10.xbias_ns) v(xz10.xbias_sn) v(xz10.xbias_cmp) v(xz10.xbias_x) v(xz10.xbias_xb)
save v(enz40) v(outz40) v(xz40.vo) v(xz40.g1) v(xz40.vgt) v(xz40.xbias_na) v(xz40.xbias_nb) v(xz40.xbias_ns) v(xz40.xbias_sn) v(xz40.xbias_cmp) v(xz40.xbias_x) v(xz40.xbias_xb)
save v(enh2) v(outh2) v(xh2.vo) v(xh2.g1) v(xh2.vgt) v(xh2.xbias_na) v(xh2.xbias_nb) v(xh2.xbias_ns) v(xh2.xbias_sn) v(xh2.xbias_cmp) v(xh2.xbias_x) v(xh2.xbias_xb)
save v(enh10) v(outh10) v(xh10.vo) v(xh10.g1) v(xh10.vgt) v(xh10.xbias_na) v(xh10.xbias_nb) v(xh10.xbias_ns) v(xh10.xbias_sn) v(xh10.xbias_cmp) v(xh10.xbias_x) v(xh10.xbias_xb)
save v(enh40) v(outh40) v(xh40.vo) v(xh40.g1) v(xh40.vgt) v(xh40.xbias_na) v(xh40.xbias_nb) v(xh40.xbias_ns) v(xh40.xbias_sn) v(xh40.xbias_cmp) v(xh40.xbias_x) v(xh40.xbias_xb)
tran 20n 16u
set wr_singlescale
set wr_vecnames
wrdata drop.txt v(vdd) v(enz2) v(outz2) v(xz2.vo) v(xz2.g1) v(xz2.vgt) v(xz2.xbias_na) v(xz2.xbias_nb) v(xz2.xbias_ns) v(xz2.xbias_sn) v(xz2.xbias_cmp) v(xz2.xbias_x) v(xz2.xbias_xb) v(enz10) v(outz10) v(xz10.vo) v(xz10.g1) v(xz10.vgt) v(xz10.xbias_na) v(xz10.xbias_nb) v(xz10.xbias_ns) v(xz10.xbias_sn) v(xz10.xbias_cmp) v(xz10.xbias_x) v(xz10.xbias_xb) v(enz40) v(outz40) v(xz40.vo) v(xz40.g1) v(xz40.vgt) v(xz40.xbias_na) v(xz40.xbias_nb) v(xz40.xbias_ns) v(xz40.xbias_sn) v(xz40.xbias_cmp) v(xz40.xbias_x) v(xz40.xbias_xb) v(enh2) v(outh2) v(xh2.vo) v(xh2.g1) v(xh2.vgt) v(xh2.xbias_na) v(xh2.xbias_nb) v(xh2.xbias_ns) v(xh2.xbias_sn) v(xh2.xbias_cmp) v(xh2.xbias_x) v(xh2.xbias_xb) v(enh10) v(outh10) v(xh10.vo) v(xh10.g1) v(xh10.vgt) v(xh10.xbias_na) v(xh10.xbias_nb) v(xh10.xbias_ns) v(xh10.xbias_sn) v(xh10.xbias_cmp) v(xh10.xbias_x) v(xh10.xbias_xb) v(enh40) v(outh40) v(xh40.vo) v(xh40.g1) v(xh40.vgt) v(xh40.xbias_na) v(xh40.xbias_nb) v(xh40.xbias_ns) v(xh40.xbias_sn) v(xh40.xbias_cmp) v(xh40.xbias_x) v(xh40.xbias_xb)
.endc
.end
