* rampart_dffr_1
* Q takes D at the rising edge of CLK, and RST high forces Q low at once, whatever CLK
* does. A gate stage makes DM = D & !RST for the master latch, which is open while CLK
* is low; the slave latch is open while CLK is high (thesis section 6.1 with the clock
* rails exchanged). Each latch has a reset device beside its clock pair, from its tail
* node to the rail that makes its output low, a little stronger than a clock device, so
* that a holding latch regenerates to 0 (the plan's section Reset, R16). It is no
* shorter, because its leakage while RST is low lowers the high level at 125 C (design
* review D1). Every lower pair is weaker than the upper ones (R1).

.subckt rampart_dffr_1 D D_N CLK CLK_N RST RST_N Q Q_N VBN VBP VDD VSS
*.PININFO D:I D_N:I CLK:I CLK_N:I RST:I RST_N:I Q:O Q_N:O VBN:I VBP:I VDD:B VSS:B
* gate stage DM = D & RST_N, the D pair on the RST_N branch
XM1 DM_N D N1 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XM2 DM D_N N1 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
* lower pair and tail
XM3 N1 RST_N T1 VSS sg13_hv_nmos w=0.3u l=12u ng=1 m=1
XM4 DM RST T1 VSS sg13_hv_nmos w=0.3u l=12u ng=1 m=1
XM5 T1 VBN VSS VSS sg13_hv_nmos w=3.6u l=7.2u ng=1 m=1
* loads of DM
XM6 DM_N VBP VDD DM_N sg13_hv_pmos w=0.3u l=9u ng=1 m=1
XM7 DM VBP VDD DM sg13_hv_pmos w=0.3u l=9u ng=1 m=1

* master latch, open while CLK is low: data pair on the CLK_N branch
XM8 M_N DM S1 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XM9 M DM_N S1 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
* hold pair on the CLK branch
XM10 M_N M H1 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XM11 M M_N H1 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
* clock pair, reset device and tail
XM12 S1 CLK_N T2 VSS sg13_hv_nmos w=0.3u l=12u ng=1 m=1
XM13 H1 CLK T2 VSS sg13_hv_nmos w=0.3u l=12u ng=1 m=1
XM14 M RST T2 VSS sg13_hv_nmos w=0.3u l=10u ng=1 m=1
XM15 T2 VBN VSS VSS sg13_hv_nmos w=3.6u l=7.2u ng=1 m=1
* loads of M
XM16 M_N VBP VDD M_N sg13_hv_pmos w=0.3u l=9u ng=1 m=1
XM17 M VBP VDD M sg13_hv_pmos w=0.3u l=9u ng=1 m=1

* slave latch, open while CLK is high: data pair on the CLK branch
XM18 Q_N M S2 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XM19 Q M_N S2 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
* hold pair on the CLK_N branch
XM20 Q_N Q H2 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XM21 Q Q_N H2 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
* clock pair, reset device and tail
XM22 S2 CLK T3 VSS sg13_hv_nmos w=0.3u l=12u ng=1 m=1
XM23 H2 CLK_N T3 VSS sg13_hv_nmos w=0.3u l=12u ng=1 m=1
XM24 Q RST T3 VSS sg13_hv_nmos w=0.3u l=10u ng=1 m=1
XM25 T3 VBN VSS VSS sg13_hv_nmos w=3.6u l=7.2u ng=1 m=1
* loads of Q
XM26 Q_N VBP VDD Q_N sg13_hv_pmos w=0.3u l=9u ng=1 m=1
XM27 Q VBP VDD Q sg13_hv_pmos w=0.3u l=9u ng=1 m=1
.ends rampart_dffr_1
