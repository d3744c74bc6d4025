* wake_zero.sp  enable to settled output at zero and 20 nA input

* -----------------------------------------------------------------------------
* Fixture
* -----------------------------------------------------------------------------
.param vdd=1.8
.include spice/makneuron.spice

vsupply VDD 0 {vdd}
ven     ENS 0 pwl(0 0 1u 0 1.001u {vdd})
ren     ENS EN 1k
venr    ENR 0 {vdd}

* waking at zero input
iinz    0 INZ 0
cinz    INZ 0 1p
rinz    INZ 0 50meg
xzero   VDD 0 INZ EN OUTZ makneuron
rloadz  OUTZ 0 100k
cloadz  OUTZ 0 2p

* waking at 20 nA
iinl    0 INL 20n
cinl    INL 0 1p
rinl    INL 0 50meg
xlow    VDD 0 INL EN OUTL makneuron
rloadl  OUTL 0 100k
cloadl  OUTL 0 2p

* always enabled, for the DC reference
iinzr   0 INZR 0
rinzr   INZR 0 50meg
xzeror  VDD 0 INZR ENR OUTZR makneuron
rloadzr OUTZR 0 100k
iinlr   0 INLR 20n
rinlr   INLR 0 50meg
xlowr   VDD 0 INLR ENR OUTLR makneuron
rloadlr OUTLR 0 100k

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
* Every waking node starts from its disabled state. The record runs 50 us past
* the enable edge, so that a slow drift shows as a final error and is not
* taken for settling.
.control
op
let vout_dc_zero_v = v(outzr)
let vout_dc_low_v = v(outlr)
set dc_zero = $&vout_dc_zero_v
set dc_low = $&vout_dc_low_v
print vout_dc_zero_v vout_dc_low_v

save time v(outz) v(outl)
tran 10n 51u
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(outz) v(outl)

* final value against DC
let last = length(time) - 1
let final_error_mv = 1000 * (v(outz)[last] - $dc_zero)
print final_error_mv
let final_error_mv = 1000 * (v(outl)[last] - $dc_low)
print final_error_mv
.endc
.end
