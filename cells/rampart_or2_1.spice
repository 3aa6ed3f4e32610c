* rampart_or2_1
* Y = A | B, Y_N = !(A | B). AND2's tree with every rail exchanged (De Morgan): the B_N
* pair steers the tail, and the A pair is stacked on its B_N branch. The lower pair is
* weaker than the upper one (R1).

.subckt rampart_or2_1 A A_N B B_N Y Y_N VBN VBP VDD VSS
*.PININFO A:I A_N:I B:I B_N:I Y:O Y_N:O VBN:I VBP:I VDD:B VSS:B
* upper pair on the B_N branch
XM1 Y A_N N VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XM2 Y_N A N VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
* lower pair on the tail
XM3 N B_N T VSS sg13_hv_nmos w=0.3u l=12u ng=1 m=1
XM4 Y_N B T VSS sg13_hv_nmos w=0.3u l=12u ng=1 m=1
* tail on VBN
XM5 T VBN VSS VSS sg13_hv_nmos w=3.6u l=7.2u ng=1 m=1
* loads on VBP, each bulk on its own drain in its own island
XM6 Y VBP VDD Y sg13_hv_pmos w=0.3u l=9u ng=1 m=1
XM7 Y_N VBP VDD Y_N sg13_hv_pmos w=0.3u l=9u ng=1 m=1
.ends rampart_or2_1
