* The cells of bench gain
* amp
.subckt amp IN OUT VDD VSS
.ends
* latch, extracted by Magic
.subckt latch D Q VDD VSS
.ends
