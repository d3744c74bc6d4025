* -----------------------------------------------------------------------------
* other.spice  a core under another name
* -----------------------------------------------------------------------------

.subckt makneuron_open VDD VSS IN EN OUT INN
.ends makneuron_open
