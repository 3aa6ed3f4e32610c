* rampart_fill_1
* Row cell with no device: ring, rails and bias tracks only.

.subckt rampart_fill_1 VBN VBP VDD VSS
.ends rampart_fill_1
