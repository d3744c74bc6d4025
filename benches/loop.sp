* loop.sp  follower loop gain and phase margin, three input levels

* -----------------------------------------------------------------------------
* Fixture
* -----------------------------------------------------------------------------
* The core is assembled from its leaves here, so that the strap from OUT to
* INN can be broken by a large L (closed at DC) and C (the AC injection).
.param vdd=1.8

vsupply VDD 0 {vdd}
ven     ENS 0 {vdd}
ren     ENS EN 1k
iin     0 IN 1.1u
cin     IN 0 1p
rin     IN 0 50meg
xbias   VDD 0 EN VBN VGT ENB ENI NR VO    bias
xmirror VDD 0 IN VO ENI             input_mirror
xtriode VO VGT NR 0                 triode_resistor
xpair   VDD 0 VO INN G1 VBN         follower_pair
xout    VDD 0 G1 OUT VBN ENI ENB    output_pair
rload   OUT 0 100k
cload   OUT 0 2p

* loop break
lbreak  OUT INN 1e6
cbreak  INN INJ 1
vinj    INJ 0 dc 0 ac 1

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
.control
foreach level 0.2u 1.1u 2.0u
  alter iin dc=$level
  op
  let m10_id_ua = 1e6 * abs(@m.xout.xm10.msky130_fd_pr__pfet_01v8_lvt[id])
  let m10_gm_us = 1e6 * @m.xout.xm10.msky130_fd_pr__pfet_01v8_lvt[gm]
  print m10_id_ua m10_gm_us
  ac dec 40 10 1g
  let gain = -v(out) / v(inn)
  let gain_db = db(gain)
  let phase_deg = 180 / pi * cph(gain)
  meas ac f_unity when gain_db=0 fall=1
  meas ac phase_unity find phase_deg at=f_unity
  let pm_deg = 180 + phase_unity
  let f_unity_mhz = f_unity / 1e6
  print pm_deg f_unity_mhz
end
.endc
.end
