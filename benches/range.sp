* range.sp  follower input range with VO forced

* -----------------------------------------------------------------------------
* Fixture
* -----------------------------------------------------------------------------
* VO is driven by a source in place of the input mirror. The leaves are read
* from their netlists, because the sign-off lists only the drawn core.
.param vdd=1.8
.include build/xschem/bias.spice
.include build/xschem/triode_resistor.spice
.include build/xschem/follower_pair.spice
.include build/xschem/output_pair.spice

vsupply VDD 0 {vdd}
ven     ENS 0 {vdd}
ren     ENS EN 1k
vforce  VO 0 0.9
xbias   VDD 0 EN VBN VGT ENB ENI NR IN READY VBP bias
xtriode VO VGT NR 0                          triode_resistor
xpair   VDD 0 VO OUT G1 VBN                  follower_pair
xout    VDD 0 G1 OUT VBN READY ENB           output_pair

* The input mirror is left out, so the standing current is taken at about the
* input diode's Vgs.
vin     IN 0 0.6
rload   OUT 0 100k
cload   OUT 0 2p

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
* The tail current is a device probe, so this bench runs with --schematic only.
.control

* device names
set tail = @m.xpair.xt.msky130_fd_pr__nfet_01v8

* The sweep passes 1.98 V so that the top of the window is found at every
* supply and not cut off by the sweep.
save v(out) {$tail}[id]
dc vforce 0.1 2.0 5m
set wr_singlescale
set wr_vecnames
wrdata range.txt v(out) {$tail}[id]
.endc
.end
