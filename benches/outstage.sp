* outstage.sp  output stage currents and gm, three input levels

* -----------------------------------------------------------------------------
* Fixture
* -----------------------------------------------------------------------------
.param vdd=1.8
.include spice/makneuron.spice

vsupply VDD 0 {vdd}
ven     ENS 0 {vdd}
ren     ENS EN 1k
iin     0 IN 1.1u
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
set m10  = @m.xdut.xout.xm10.msky130_fd_pr__pfet_01v8_lvt
set m20  = @m.xdut.xout.xm20.msky130_fd_pr__nfet_01v8
set tail = @m.xdut.xpair.xt.msky130_fd_pr__nfet_01v8

foreach level 0.2u 1.1u 2.0u
  alter iin dc=$level
  op
  let m10_id_ua  = 1e6 * abs({$m10}[id])
  let m10_gm_us  = 1e6 * {$m10}[gm]
  let m20_id_ua  = 1e6 * {$m20}[id]
  let tail_id_ua = 1e6 * {$tail}[id]
  let vout_v     = v(out)
  print m10_id_ua m10_gm_us m20_id_ua tail_id_ua vout_v
end
.endc
.end
