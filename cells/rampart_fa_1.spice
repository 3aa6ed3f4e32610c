* rampart_fa_1
* S = A ^ B ^ CI and CO = majority(A, B, CI), in three stages, each on its own tail.
* X = A ^ B and S = X ^ CI are XOR2 trees (figure 40 of the reference thesis). The
* carry is a multiplexer on X, CO = X ? CI : A, since a majority is no two-level tree:
* the X pair steers the tail between a CI pair and an A pair. Every lower pair is
* weaker than the upper ones (R1).

.subckt rampart_fa_1 A A_N B B_N CI CI_N S S_N CO CO_N VBN VBP VDD VSS
*.PININFO A:I A_N:I B:I B_N:I CI:I CI_N:I S:O S_N:O CO:O CO_N:O VBN:I VBP:I VDD:B VSS:B
* X = A ^ B, upper pair on the B branch
XM1 X A N1 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XM2 X_N A_N N1 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
* upper pair on the B_N branch, crossed
XM3 X_N A N2 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XM4 X A_N N2 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
* lower pair and tail
XM5 N1 B T1 VSS sg13_hv_nmos w=0.3u l=12u ng=1 m=1
XM6 N2 B_N T1 VSS sg13_hv_nmos w=0.3u l=12u ng=1 m=1
XM7 T1 VBN VSS VSS sg13_hv_nmos w=3.6u l=7.2u ng=1 m=1
* loads of X
XM8 X_N VBP VDD X_N sg13_hv_pmos w=0.3u l=9u ng=1 m=1
XM9 X VBP VDD X sg13_hv_pmos w=0.3u l=9u ng=1 m=1

* S = X ^ CI, upper pair on the CI branch
XM10 S X N3 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XM11 S_N X_N N3 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
* upper pair on the CI_N branch, crossed
XM12 S_N X N4 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XM13 S X_N N4 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
* lower pair and tail
XM14 N3 CI T2 VSS sg13_hv_nmos w=0.3u l=12u ng=1 m=1
XM15 N4 CI_N T2 VSS sg13_hv_nmos w=0.3u l=12u ng=1 m=1
XM16 T2 VBN VSS VSS sg13_hv_nmos w=3.6u l=7.2u ng=1 m=1
* loads of S
XM17 S_N VBP VDD S_N sg13_hv_pmos w=0.3u l=9u ng=1 m=1
XM18 S VBP VDD S sg13_hv_pmos w=0.3u l=9u ng=1 m=1

* CO = X ? CI : A, the CI pair on the X branch
XM19 CO CI_N N5 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XM20 CO_N CI N5 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
* the A pair on the X_N branch
XM21 CO_N A N6 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XM22 CO A_N N6 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
* select pair and tail
XM23 N5 X T3 VSS sg13_hv_nmos w=0.3u l=12u ng=1 m=1
XM24 N6 X_N T3 VSS sg13_hv_nmos w=0.3u l=12u ng=1 m=1
XM25 T3 VBN VSS VSS sg13_hv_nmos w=3.6u l=7.2u ng=1 m=1
* loads of CO
XM26 CO_N VBP VDD CO_N sg13_hv_pmos w=0.3u l=9u ng=1 m=1
XM27 CO VBP VDD CO sg13_hv_pmos w=0.3u l=9u ng=1 m=1
.ends rampart_fa_1
