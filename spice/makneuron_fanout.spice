* -----------------------------------------------------------------------------
* makneuron_fanout.spice  neuron core with four output copies
* -----------------------------------------------------------------------------

* -----------------------------------------------------------------------------
* Core and copies
* -----------------------------------------------------------------------------
.subckt makneuron_fanout VDD VSS IN EN OUT COPY0 COPY1 COPY2 COPY3

* neuron
xcore   VDD VSS IN EN OUT VGT VBP VBN READY ENB ENI  makneuron_taps

* copies of the output current
xcopies VDD VSS OUT VGT VBP VBN READY ENB ENI COPY0 COPY1 COPY2 COPY3  output_copies

.ends makneuron_fanout
