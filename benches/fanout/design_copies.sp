* design_copies.sp  copy levels, gain, regulated node, headroom and wake

* -----------------------------------------------------------------------------
* Fixture
* -----------------------------------------------------------------------------
.param vdd=1.8 level=1.1u vpin=0.6
.include spice/makneuron.spice

vsupply VDD 0 {vdd}
vcopies VDD VDDC 0
ven     ENS 0 dc {vdd} pwl(0 0 1u 0 1.001u {vdd})
ren     ENS EN 1k
iin     0 IN {level}
cin     IN 0 1p
rin     IN 0 50meg
xcore   VDD 0 IN EN OUT VGT VBP VBN READY ENB ENI  makneuron_taps
xcopies VDDC 0 OUT VGT VBP VBN READY ENB ENI C0 C1 C2 C3  output_copies
rload   OUT 0 100k
cload   OUT 0 2p

* copy pins held at a next neuron's input level
vpin0   C0 0 {vpin}
vpin1   C1 0 {vpin}
vpin2   C2 0 {vpin}
vpin3   C3 0 {vpin}

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
* Device probes need the schematic, so this bench runs with --schematic only.
.control

* device names
set casc = @m.xcopies.xnco.msky130_fd_pr__nfet_01v8_lvt
set copy = @m.xcopies.xmpc0.msky130_fd_pr__pfet_01v8_lvt
set nmo  = @m.xcopies.xnmo.msky130_fd_pr__nfet_01v8_lvt
set body = @r.xcopies.xrconv.rbody

* wake at the input level, mid-scale unless set, from the disabled state
* Gear integration, because trapezoidal ringing in the pins' junction charge
* moves the source currents by 10 nA with every node settled.
option method=gear
tran 5n 21u
meas tran standby0    find i(vpin0) at=0.9u
meas tran standby1    find i(vpin1) at=0.9u
meas tran standby2    find i(vpin2) at=0.9u
meas tran standby3    find i(vpin3) at=0.9u
meas tran supply_off  avg i(vcopies) from=0.5u to=0.95u
meas tran out_final   find v(out) at=20u
meas tran copy_final  find i(vpin0) at=20u
meas tran supply_avg  avg i(vcopies) from=15u to=20u
let out_error  = abs(v(out) - out_final)
let copy_error = abs(i(vpin0) - copy_final)
meas tran t_out_done  when out_error=5m cross=last
* A copy that never leaves the band, as at zero input, is settled at the edge.
let copy_error_peak = vecmax(copy_error)
if copy_error_peak < 10n
  let t_copy_done = 1u
else
  meas tran t_copy_done when copy_error=10n cross=last
end
meas tran t_ready     when v(ready)='vdd/2' rise=1
meas tran copy_ready  find i(vpin0) at=t_ready
let copy_ready_na  = 1e9 * copy_ready
let standby_na     = 1e9 * max(max(abs(standby0), abs(standby1)), max(abs(standby2), abs(standby3)))
let supply_off_na  = 1e9 * supply_off
let supply_mid_ua  = 1e6 * supply_avg
let t_wake_us      = 1e6 * (t_copy_done - 1u)
let t_after_out_us = 1e6 * (t_copy_done - t_out_done)
print supply_mid_ua t_wake_us t_after_out_us copy_ready_na standby_na supply_off_na

* levels
foreach level 0 0.2u 1.1u 2.0u
  alter iin dc=$level
  op
  let in_ua        = 1e6 * $level
  let out_v        = v(out)
  let copy0_ua     = 1e6 * i(vpin0)
  let copy1_ua     = 1e6 * i(vpin1)
  let copy2_ua     = 1e6 * i(vpin2)
  let copy3_ua     = 1e6 * i(vpin3)
  let a_less_vz_mv = 1000 * (v(xcopies.a) - v(xcopies.vz))
  let casc_vds_v   = {$casc}[vds]
  let copy_vsd_v   = abs({$copy}[vds])
  let conversion   = abs({$body}[i])
  let rconv_kohm   = 1e-3 * (v(out) - v(xcopies.a)) / conversion
  let nmos_ratio   = {$nmo}[id] / conversion
  let copy_ratio   = i(vpin0) / conversion
  let nd_less_s_mv = 1000 * (v(xcopies.nd) - v(xcopies.s))
  print in_ua out_v copy0_ua copy1_ua copy2_ua copy3_ua a_less_vz_mv casc_vds_v copy_vsd_v
  print rconv_kohm nmos_ratio copy_ratio nd_less_s_mv
  set out_{$&in_ua}  = $&out_v
  set copy_{$&in_ua} = $&copy0_ua
end

* full-scale copy and gain over 0.2 to 2.0 uA in
let copy_full_ua  = $copy_2
let gain_ua_per_v = ($copy_2 - $copy_0.2) / ($out_2 - $out_0.2)
print copy_full_ua gain_ua_per_v

* linearity against OUT over 0.2 to 2.0 uA in, from the best-fit line
dc iin 0.2u 2.0u 0.05u
let x  = v(out)
let y  = i(vpin0)
let dx = x - mean(x)
let slope = mean(dx * (y - mean(y))) / mean(dx * dx)
let deviation = y - mean(y) - slope * dx
let nonlinearity_pct = 100 * vecmax(abs(deviation)) / (vecmax(y) - vecmin(y))
print nonlinearity_pct
.endc
.end
