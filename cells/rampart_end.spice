* rampart_end
* Row cell with no device: ring, rails and bias tracks only.

.subckt rampart_end VBN VBP VDD VSS
*.PININFO VBN:I VBP:I VDD:B VSS:B
.ends rampart_end
