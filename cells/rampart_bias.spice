* rampart_bias
* Replica bias. IREF (10 nA, drawn out of the block) sets VBN through a PMOS mirror.
* A folded-cascode amplifier in weak inversion compares the replica's low level
* with VSWREF and drives VBP, whose 40 fF capacitor is the loop's dominant pole.

.subckt rampart_bias VDD VSS IREF VSWREF VBN VBP
*.PININFO VDD:B VSS:B IREF:I VSWREF:I VBN:O VBP:O
* reference diode and its copy into the VBN diode
XM1 IREF IREF VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1 m=1
XM2 VBN IREF VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1 m=1
XM3 VBN VBN VSS VSS sg13_hv_nmos w=1u l=2u ng=1 m=1
* cascode gate bias, a long diode on a 10 nA sink
XM4 VPC VBN VSS VSS sg13_hv_nmos w=1u l=2u ng=1 m=1
XM5 VPC VPC VDD VDD sg13_hv_pmos w=0.3u l=5u ng=1 m=1
* amplifier tail, about a quarter of a stage's current
XM6 T VBN VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1 m=1
* input pair, REP folds into the mirror's diode side
XM7 FA REP T VSS sg13_hv_nmos w=2u l=2u ng=1 m=1
XM8 FB VSWREF T VSS sg13_hv_nmos w=2u l=2u ng=1 m=1
* folding sources
XM9 FA IREF VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1 m=1
XM10 FB IREF VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1 m=1
* cascodes
XM11 MA VPC FA VDD sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1
XM12 VBP VPC FB VDD sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1
* output mirror
XM13 MA MA VSS VSS sg13_hv_nmos w=1u l=4u ng=1 m=1
XM14 VBP MA VSS VSS sg13_hv_nmos w=1u l=4u ng=1 m=1
* replica of one conducting BUF branch, its load in an island on REP
XM15 REP VBP VDD REP sg13_hv_pmos w=0.3u l=4u ng=1 m=1
XM16 REP VDD RT VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XM17 RT VBN VSS VSS sg13_hv_nmos w=1u l=2u ng=1 m=1
* VBP capacitor, accumulation mode: gate on VDD, well, source and drain on VBP
XM18 VBP VDD VBP VBP sg13_hv_pmos w=2u l=9u ng=1 m=1
.ends rampart_bias
