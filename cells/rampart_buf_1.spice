* rampart_buf_1
* Y = A, Y_N = !A. One input pair on a 10 nA tail, two bulk-drain PMOS loads.

.subckt rampart_buf_1 A A_N Y Y_N VBN VBP VDD VSS
*.PININFO A:I A_N:I Y:O Y_N:O VBN:I VBP:I VDD:B VSS:B
* input pair
XM1 Y_N A T VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XM2 Y A_N T VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
* tail on VBN
XM3 T VBN VSS VSS sg13_hv_nmos w=3.6u l=7.2u ng=1 m=1
* loads on VBP, each bulk on its own drain in its own island
XM4 Y_N VBP VDD Y_N sg13_hv_pmos w=0.3u l=9u ng=1 m=1
XM5 Y VBP VDD Y sg13_hv_pmos w=0.3u l=9u ng=1 m=1
.ends rampart_buf_1
