* rampart_dlat_1
* Q follows D while CLK is high and holds while it is low. The CLK pair steers the tail
* between the D pair and the cross-coupled hold pair, as figure 43 of the reference
* thesis. The lower pair is weaker than the upper ones (R1).

.subckt rampart_dlat_1 D D_N CLK CLK_N Q Q_N VBN VBP VDD VSS
*.PININFO D:I D_N:I CLK:I CLK_N:I Q:O Q_N:O VBN:I VBP:I VDD:B VSS:B
* data pair on the CLK branch
XM1 Q_N D S VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XM2 Q D_N S VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
* hold pair on the CLK_N branch, each gate on the other output
XM3 Q_N Q H VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XM4 Q Q_N H VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
* lower pair on the tail
XM5 S CLK T VSS sg13_hv_nmos w=0.3u l=12u ng=1 m=1
XM6 H CLK_N T VSS sg13_hv_nmos w=0.3u l=12u ng=1 m=1
* tail on VBN
XM7 T VBN VSS VSS sg13_hv_nmos w=3.6u l=7.2u ng=1 m=1
* loads on VBP, each bulk on its own drain in its own island
XM8 Q_N VBP VDD Q_N sg13_hv_pmos w=0.3u l=9u ng=1 m=1
XM9 Q VBP VDD Q sg13_hv_pmos w=0.3u l=9u ng=1 m=1
.ends rampart_dlat_1
