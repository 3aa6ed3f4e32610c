* rampart_xor2_1
* Y = A ^ B, Y_N = !(A ^ B). The B pair steers the tail, and an A pair on each of its
* branches crosses over to the outputs, as figure 40 of the reference thesis. The lower
* pair is weaker than the upper ones (R1).

.subckt rampart_xor2_1 A A_N B B_N Y Y_N VBN VBP VDD VSS
*.PININFO A:I A_N:I B:I B_N:I Y:O Y_N:O VBN:I VBP:I VDD:B VSS:B
* upper pair on the B branch
XM1 Y A N1 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XM2 Y_N A_N N1 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
* upper pair on the B_N branch, crossed
XM3 Y_N A N2 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XM4 Y A_N N2 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
* lower pair on the tail
XM5 N1 B T VSS sg13_hv_nmos w=0.3u l=12u ng=1 m=1
XM6 N2 B_N T VSS sg13_hv_nmos w=0.3u l=12u ng=1 m=1
* tail on VBN
XM7 T VBN VSS VSS sg13_hv_nmos w=3.6u l=7.2u ng=1 m=1
* loads on VBP, each bulk on its own drain in its own island
XM8 Y_N VBP VDD Y_N sg13_hv_pmos w=0.3u l=9u ng=1 m=1
XM9 Y VBP VDD Y sg13_hv_pmos w=0.3u l=9u ng=1 m=1
.ends rampart_xor2_1
