* -----------------------------------------------------------------------------
* makneuron.spice  transresistance neuron core
* -----------------------------------------------------------------------------

.subckt makneuron VDD VSS IN EN OUT

* bias and enable
xbias   VDD VSS EN VBN VGT ENB ENI    bias

* current to voltage
xmirror VDD VSS IN VO ENI             input_mirror
xtriode VO VGT VSS                    triode_resistor

* follower, OUT strapped to INN
xpair   VDD VSS VO OUT G1 VBN         follower_pair
xout    VDD VSS G1 OUT VBN ENI ENB    output_pair

.ends makneuron
