* rampart_bias
* Replica bias. IREF (10 nA, drawn out of the block) sets VBN through a PMOS mirror.
* A folded-cascode amplifier in weak inversion compares the replica's low level
* with VSWREF and drives VBP, whose capacitor is the loop's dominant pole and
* holds VBP against a strike. The replica is four copies of a stage's conducting branch.
* The layout also holds an empty NWell island on MA of the capacitor's well outline,
* whose junction leakage matches the capacitor well's on VBP. It has no device here.

.subckt rampart_bias VDD VSS IREF VSWREF VBN VBP
*.PININFO VDD:B VSS:B IREF:I VSWREF:I VBN:O VBP:O
* reference diode and its copy into the VBN diode
XM1 IREF IREF VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1 m=1
XM2 VBN IREF VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1 m=1
XM3 VBN VBN VSS VSS sg13_hv_nmos w=3.6u l=7.2u ng=1 m=1
* cascode gate bias, a long diode on a 10 nA sink
XM4 VPC VBN VSS VSS sg13_hv_nmos w=1u l=2u ng=1 m=1
XM5 VPC VPC VDD VDD sg13_hv_pmos w=0.3u l=10u ng=1 m=1
* folding sources' gate, a diode of their own size on a sink of the tail's own size
XM6 VPF VBN VSS VSS sg13_hv_nmos w=3u l=12u ng=1 m=1
XM7 VPF VPF VDD VDD sg13_hv_pmos w=1u l=16u ng=1 m=1
* amplifier tail, about one stage's current, large so that it cannot outgrow the folding sources
XM8 T VBN VSS VSS sg13_hv_nmos w=3u l=12u ng=1 m=1
* input pair, REP folds into the mirror's diode side
XM9 FA REP T VSS sg13_hv_nmos w=4u l=12u ng=1 m=1
XM10 FB VSWREF T VSS sg13_hv_nmos w=4u l=12u ng=1 m=1
* folding sources, twice each half of the pair's current
XM11 FA VPF VDD VDD sg13_hv_pmos w=1u l=16u ng=1 m=1
XM12 FB VPF VDD VDD sg13_hv_pmos w=1u l=16u ng=1 m=1
* cascodes
XM13 MA VPC FA VDD sg13_hv_pmos w=1u l=1u ng=1 m=1
XM14 VBP VPC FB VDD sg13_hv_pmos w=1u l=1u ng=1 m=1
* output mirror
XM15 MA MA VSS VSS sg13_hv_nmos w=1u l=24u ng=1 m=1
XM16 VBP MA VSS VSS sg13_hv_nmos w=1u l=24u ng=1 m=1
* replica, four copies of a BUF stage's conducting branch: load in an island on REP, pair device, tail
XM17 REP VBP VDD REP sg13_hv_pmos w=0.3u l=9u ng=1 m=1
XM18 REP VBP VDD REP sg13_hv_pmos w=0.3u l=9u ng=1 m=1
XM19 REP VBP VDD REP sg13_hv_pmos w=0.3u l=9u ng=1 m=1
XM20 REP VBP VDD REP sg13_hv_pmos w=0.3u l=9u ng=1 m=1
XM21 REP VDD RT1 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XM22 REP VDD RT2 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XM23 REP VDD RT3 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XM24 REP VDD RT4 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XM25 RT1 VBN VSS VSS sg13_hv_nmos w=3.6u l=7.2u ng=1 m=1
XM26 RT2 VBN VSS VSS sg13_hv_nmos w=3.6u l=7.2u ng=1 m=1
XM27 RT3 VBN VSS VSS sg13_hv_nmos w=3.6u l=7.2u ng=1 m=1
XM28 RT4 VBN VSS VSS sg13_hv_nmos w=3.6u l=7.2u ng=1 m=1
* VBP capacitor, accumulation mode: gate on VDD, well, source and drain on VBP
XM29 VBP VDD VBP VBP sg13_hv_pmos w=6.6u l=16.4u ng=1 m=1
.ends rampart_bias
