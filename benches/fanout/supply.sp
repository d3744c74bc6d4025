* supply.sp  supply current of the fan-out macro and its copies at mid-scale

* -----------------------------------------------------------------------------
* Fixture
* -----------------------------------------------------------------------------
.param vdd=1.8 vpin=0.6
.include spice/makneuron.spice
.include spice/makneuron_fanout.spice

ven     ENS 0 pwl(0 0 1u 0 1.001u {vdd})

* fan-out macro
vsupply VDD 0 {vdd}
ren     ENS EN 1k
iin     0 IN 1.1u
cin     IN 0 1p
rin     IN 0 50meg
xdut    VDD 0 IN EN OUT COPY0 COPY1 COPY2 COPY3 makneuron_fanout
rload   OUT 0 100k
cload   OUT 0 2p
vcopy0  COPY0 0 {vpin}
vcopy1  COPY1 0 {vpin}
vcopy2  COPY2 0 {vpin}
vcopy3  COPY3 0 {vpin}
ccopy0  COPY0 0 1p
ccopy1  COPY1 0 1p
ccopy2  COPY2 0 1p
ccopy3  COPY3 0 1p

* neuron alone, on its own supply
vsupn   VDDN 0 {vdd}
renn    ENS ENN 1k
iinn    0 INN 1.1u
cinn    INN 0 1p
rinn    INN 0 50meg
xalone  VDDN 0 INN ENN OUTN makneuron
rloadn  OUTN 0 100k
cloadn  OUTN 0 2p

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
* Averaged over the last 5 us of a 30 us transient, well after wake-up. The
* copies' share is the difference of the two supplies.
.control
tran 10n 30u
let idd = -i(vsupply)
let idd_alone = -i(vsupn)
meas tran idd_avg avg idd from=25u to=30u
meas tran alone_avg avg idd_alone from=25u to=30u
let idd_on_ua = 1e6 * idd_avg
let copies_idd_ua = 1e6 * (idd_avg - alone_avg)
print idd_on_ua copies_idd_ua
.endc
.end
