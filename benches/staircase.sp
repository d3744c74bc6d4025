* staircase.sp  fixture of the transfer and follower benches

* The macro wakes from the disabled state with IN at zero, so the first
* operating point is that of the disabled macro and every later point is the
* state that the circuit reaches itself. IN then rises to 0.2 uA at TZERO and
* climbs by 0.05 uA at every TSTEP to 2.0 uA, each step ramped over 20 ns, and
* holds 2.0 uA to the end. The decks read OUT at the end of each step, and the
* times in their control blocks are these.
.param tzero=11u tstep=2u
.include spice/makneuron.spice
.func stair(u) {min(36, max(0, floor(u) + min(1, (u - floor(u)) * tstep / 20n)))}

vsupply VDD 0 {vdd}
ven     ENS 0 dc 0 pwl(0 0 1u 0 1.001u {vdd})
ren     ENS EN 1k
bin     0 IN i = {time < tzero ? 0 : 0.2u + 0.05u * stair((time - tzero) / tstep - 1)}
cin     IN 0 1p
rin     IN 0 50meg
xdut    VDD 0 IN EN OUT makneuron
rload   OUT 0 100k
cload   OUT 0 2p
