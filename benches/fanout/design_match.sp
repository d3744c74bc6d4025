* design_match.sp  copy to copy and zero-input copies, for mismatch runs

* -----------------------------------------------------------------------------
* Fixture
* -----------------------------------------------------------------------------
.param vdd=1.8 vpin=0.6
.include spice/makneuron.spice

vsupply VDD 0 {vdd}
ven     EN 0 {vdd}
iin     0 IN 2u
cin     IN 0 1p
rin     IN 0 50meg
xcore   VDD 0 IN EN OUT VGT VBP VBN READY ENB ENI  makneuron_taps
xcopies VDD 0 OUT VGT VBP VBN READY ENB ENI C0 C1 C2 C3  output_copies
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
.control

* full scale
op
let full = (i(vpin0) + i(vpin1) + i(vpin2) + i(vpin3)) / 4
set full_ua = $&full
let full_scale_ua = 1e6 * full
print full_scale_ua

* largest copy from the mean of four, and the largest copy at zero input
foreach level 0 0.2u 1.1u 2.0u
  alter iin dc=$level
  op
  let mean    = (i(vpin0) + i(vpin1) + i(vpin2) + i(vpin3)) / 4
  let spread0 = abs(i(vpin0) - mean)
  let spread1 = abs(i(vpin1) - mean)
  let spread2 = abs(i(vpin2) - mean)
  let spread3 = abs(i(vpin3) - mean)
  let widest  = max(max(spread0, spread1), max(spread2, spread3))
  let in_ua   = 1e6 * $level
  let match_pct = 100 * widest / $full_ua
  let top     = max(max(i(vpin0), i(vpin1)), max(i(vpin2), i(vpin3)))
  let copy_top_pct = 100 * top / $full_ua
  let out_v   = v(out)
  let copy0_ua = 1e6 * i(vpin0)
  let out_less_vz_mv = 1000 * (v(out) - v(xcopies.vz))
  print in_ua match_pct copy_top_pct copy0_ua out_v out_less_vz_mv
end
.endc
.end
