* The cells of bench delay
* latch, extracted by Magic
.subckt latch D Q VDD VSS
.ends
* sg13g2_inv_1
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
