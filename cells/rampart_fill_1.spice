* rampart_fill_1
* Row cell with no device: ring, rails and bias tracks only.

.subckt rampart_fill_1 VBN VBP VDD VSS
*.PININFO VBN:I VBP:I VDD:B VSS:B
.ends rampart_fill_1
