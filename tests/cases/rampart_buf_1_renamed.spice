* rampart_buf_1, extracted by Magic, with the island net Y renamed Y_OUT
.subckt rampart_buf_1 A A_N Y_OUT Y_N VBN VBP VDD VSS
X0 Y_N VBP VDD Y_N sg13_hv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=9u pre_layout=0
X1 Y_OUT A_N t VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X2 VSS VBN t VSS sg13_hv_nmos ad=1.224p pd=7.88u as=1.224p ps=7.88u w=3.6u l=7.2u pre_layout=0
X3 Y_OUT VBP VDD Y_OUT sg13_hv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=9u pre_layout=0
X4 t A Y_N VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
Cw0 A A_N 1.096e-17
Cw1 A VBN 2.737e-17
Cw2 A VBP 2.73e-18
Cw3 A VSS 3.4252e-16
Cw4 A Y_N 1.6152e-16
Cw5 A t 3.578e-17
Cw6 A_N VBN 2.875e-17
Cw7 A_N VBP 2.73e-18
Cw8 A_N VSS 3.2476e-16
Cw9 A_N Y_OUT 1.6145e-16
Cw10 A_N t 9.38e-17
Cw11 VBN VBP 4.95121e-15
Cw12 VBN VSS 5.24321e-15
Cw13 VBN Y_OUT 1.6663e-16
Cw14 VBN Y_N 5.916e-17
Cw15 VBN t 1.7824e-16
Cw16 VBP VDD 1.2521e-16
Cw17 VBP VSS 1.42313e-15
Cw18 VBP Y_OUT 3.83556e-15
Cw19 VBP Y_N 3.83547e-15
Cw20 VBP t 4.19e-18
Cw21 VDD VSS 7.28921e-15
Cw22 VDD Y_OUT 2.2189e-16
Cw23 VDD Y_N 2.3347e-16
Cw24 VSS Y_OUT 9.6036e-16
Cw25 VSS Y_N 1.07582e-15
Cw26 VSS t 8.0127e-16
Cw27 Y_OUT Y_N 5.136e-17
Cw28 Y_OUT t 1.2807e-16
Cw29 Y_N t 3.081e-17
.ends rampart_buf_1
