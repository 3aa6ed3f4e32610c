* rampart_fill_1 with no direction for VBP

.subckt rampart_fill_1 VBN VBP VDD VSS
*.PININFO VBN:I VDD:B VSS:B
.ends rampart_fill_1
