* design_loop.sp  loop gain of the regulated node A

* -----------------------------------------------------------------------------
* Fixture
* -----------------------------------------------------------------------------
.param vdd=1.8
.include spice/makneuron.spice

vsupply VDD 0 {vdd}
ven     EN 0 {vdd}
iin     0 IN 1.1u
cin     IN 0 1p
rin     IN 0 50meg
xcore   VDD 0 IN EN OUT VGT VBP VBN READY ENB ENI  makneuron_taps
rload   OUT 0 100k
cload   OUT 0 2p

* The copies see OUT as an ideal copy of the core's, so OUT is grounded for
* AC, and the test signal rides on the replica's VGT. A over VZ is then
* T/(1+T) exactly, since VZ enters the loop only at the amplifier.
eout    OUTC 0 OUT 0 1
egt     VGTC 0 VGT 0 1
vtest   VGTA VGTC dc 0 ac 1
xcopies VDD 0 OUTC VGTA VBP VBN READY ENB ENI C0 C1 C2 C3  output_copies
vpin0   C0 0 0.6
vpin1   C1 0 0.6
vpin2   C2 0 0.6
vpin3   C3 0 0.6

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
.control
foreach level 0.2u 1.1u 2.0u
  alter iin dc=$level
  ac dec 40 100 1g
  let h = v(xcopies.a) / v(xcopies.vz)
  let loop = h / (1 - h)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  meas ac f_unity_hz when loop_db=0 cross=1
  meas ac phase_deg find loop_deg at=f_unity_hz
  meas ac dc_gain_db find loop_db at=100
  let in_ua = 1e6 * $level
  let margin_deg = 180 + phase_deg
  print in_ua dc_gain_db f_unity_hz margin_deg
end
.endc
.end
