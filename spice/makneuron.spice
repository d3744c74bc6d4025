* -----------------------------------------------------------------------------
* makneuron.spice  transresistance neuron core
* -----------------------------------------------------------------------------

* -----------------------------------------------------------------------------
* Core, OUT strapped to INN
* -----------------------------------------------------------------------------
.subckt makneuron VDD VSS IN EN OUT

* bias and enable
xbias   VDD VSS EN VBN VGT ENB ENI NR IN READY VBP  bias

* current to voltage
xmirror VDD VSS IN VO READY           input_mirror
xtriode VO VGT NR VSS                 triode_resistor

* follower
xpair   VDD VSS VO OUT G1 VBN         follower_pair
xout    VDD VSS G1 OUT VBN READY ENB  output_pair

.ends makneuron

* -----------------------------------------------------------------------------
* Core with the strap left out, INN on a pin for the loop bench
* -----------------------------------------------------------------------------
.subckt makneuron_open VDD VSS IN EN OUT INN

* bias and enable
xbias   VDD VSS EN VBN VGT ENB ENI NR IN READY VBP  bias

* current to voltage
xmirror VDD VSS IN VO READY           input_mirror
xtriode VO VGT NR VSS                 triode_resistor

* follower
xpair   VDD VSS VO INN G1 VBN         follower_pair
xout    VDD VSS G1 OUT VBN READY ENB  output_pair

.ends makneuron_open

* -----------------------------------------------------------------------------
* Core with its bias and enable nets on pins, for the fan-out macro
* -----------------------------------------------------------------------------
.subckt makneuron_taps VDD VSS IN EN OUT VGT VBP VBN READY ENB ENI

* bias and enable
xbias   VDD VSS EN VBN VGT ENB ENI NR IN READY VBP  bias

* current to voltage
xmirror VDD VSS IN VO READY           input_mirror
xtriode VO VGT NR VSS                 triode_resistor

* follower
xpair   VDD VSS VO OUT G1 VBN         follower_pair
xout    VDD VSS G1 OUT VBN READY ENB  output_pair

.ends makneuron_taps
