* loop.sp  follower loop gain and phase margin, three input levels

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
xdut    VDD 0 IN EN OUT INN makneuron_open
rload   OUT 0 100k
cload   OUT 0 2p

* loop break
* A series source injects the AC test signal between OUT and INN and closes
* the loop at DC, so the operating point is the closed follower's. OUT drives
* INN's gate, whose impedance stays hundreds of times OUT's up to the crossover,
* so the ratio of the two sides is the loop gain.
vinj    INN OUT dc 0 ac 1

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
* A failed measure keeps its old value, so both are dropped after each level
* and a miss at the next one stops the run. The braces end the variable name
* in each table's name, since ngspice would read the dot after it as part of it.
.control
set wr_singlescale
set wr_vecnames
foreach level 0.2u 1.1u 2.0u
  alter iin dc=$level
  ac dec 40 10 1g
  let gain = -v(out) / v(inn)
  let gain_db = db(gain)
  let phase_deg = 180 / pi * cph(gain)
  wrdata loop_{$level}.txt gain_db phase_deg
  meas ac f_unity when gain_db=0 fall=1
  meas ac phase_unity find phase_deg at=f_unity
  let pm_deg = 180 + phase_unity
  let f_unity_mhz = f_unity / 1e6
  print pm_deg f_unity_mhz
  unlet f_unity phase_unity
end
.endc
.end
