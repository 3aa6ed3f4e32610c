* rampart_buf_1, extracted by Magic, with the island net Y renamed Y_OUT
.subckt rampart_buf_1 A A_N Y_OUT Y_N VBN VBP VDD VSS
X0 Y_OUT A_N t VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X1 Y_N VBP VDD Y_N sg13_hv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=4u pre_layout=0
X2 t VBN VSS VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X3 Y_OUT VBP VDD Y_OUT sg13_hv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=4u pre_layout=0
X4 t A Y_N VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
Cw0 A A_N 1.017e-17
Cw1 A VBN 3.125e-17
Cw2 A VBP 2.07e-18
Cw3 A VSS 3.3203e-16
Cw4 A Y_N 1.8904e-16
Cw5 A t 3.579e-17
Cw6 A_N VBN 3.271e-17
Cw7 A_N VBP 2.1e-18
Cw8 A_N VSS 3.3696e-16
Cw9 A_N Y_OUT 1.1271e-16
Cw10 A_N t 3.579e-17
Cw11 VBN VBP 4.13506e-15
Cw12 VBN VSS 1.74203e-15
Cw13 VBN Y_OUT 5.586e-17
Cw14 VBN Y_N 6.403e-17
Cw15 VBN t 4.5242e-16
Cw16 VBP VDD 1.1681e-16
Cw17 VBP VSS 1.06223e-15
Cw18 VBP Y_OUT 1.81236e-15
Cw19 VBP Y_N 1.81387e-15
Cw20 VBP t 1.6e-18
Cw21 VDD VSS 5.13899e-15
Cw22 VDD Y_OUT 2.2322e-16
Cw23 VDD Y_N 2.3377e-16
Cw24 VSS Y_OUT 7.633e-16
Cw25 VSS Y_N 7.8575e-16
Cw26 VSS t 3.7864e-16
Cw27 Y_OUT Y_N 5.183e-17
Cw28 Y_OUT t 3.048e-17
Cw29 Y_N t 3.084e-17
.ends rampart_buf_1
