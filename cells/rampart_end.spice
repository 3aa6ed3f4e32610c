* rampart_end
* Row cell with no device: ring, rails and bias tracks only.

.subckt rampart_end VBN VBP VDD VSS
.ends rampart_end
