* triode.sp  triode device and VGT feed at full scale

* -----------------------------------------------------------------------------
* Fixture
* -----------------------------------------------------------------------------
.param vdd=1.8
.include spice/makneuron.spice

vsupply VDD 0 {vdd}
ven     ENS 0 {vdd}
ren     ENS EN 1k
iin     0 IN 2u
cin     IN 0 1p
rin     IN 0 50meg
xdut    VDD 0 IN EN OUT makneuron
rload   OUT 0 100k
cload   OUT 0 2p

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
* Device probes need the schematic, so this bench runs with --schematic only.
.control

* device names
* M4 is the triode device, and the feed is the device that sources the VGT
* replica's current. Both follow the schematics of triode_resistor and bias.
set triode = @m.xdut.xtriode.xm4.msky130_fd_pr__nfet_01v8
set feed   = @m.xdut.xbias.xmpr.msky130_fd_pr__pfet_01v8

op

* triode device
* I/Isat4 follows from Vds4/Vdsat4 by the triode law, with BSIM's own vdsat.
let vds4_over_vdsat4 = {$triode}[vds] / {$triode}[vdsat]
let i4_over_isat4 = 1 - (1 - vds4_over_vdsat4)^2
print vds4_over_vdsat4 i4_over_isat4

* VGT and the headroom of its feed
let vgt_v = v(xdut.vgt)
let feed_margin_v = abs({$feed}[vds]) - abs({$feed}[vdsat])
print vgt_v feed_margin_v
.endc
.end
