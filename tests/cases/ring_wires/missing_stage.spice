* ring, extracted by Magic
.subckt ring vdd ctrl vss
X0 p[0] p[4] ctrl vss sg13_lv_nmos ad=60.75f pd=0.74u as=60.75f ps=0.74u w=0.3u l=0.13u pre_layout=0
X1 p[0] p[4] vdd vdd sg13_lv_pmos ad=0.1215p pd=1.04u as=0.1215p ps=1.04u w=0.6u l=0.13u pre_layout=0
X2 p[1] p[0] ctrl vss sg13_lv_nmos ad=60.75f pd=0.74u as=60.75f ps=0.74u w=0.3u l=0.13u pre_layout=0
X3 p[1] p[0] vdd vdd sg13_lv_pmos ad=0.1215p pd=1.04u as=0.1215p ps=1.04u w=0.6u l=0.13u pre_layout=0
X4 p[2] p[1] ctrl vss sg13_lv_nmos ad=60.75f pd=0.74u as=60.75f ps=0.74u w=0.3u l=0.13u pre_layout=0
X5 p[2] p[1] vdd vdd sg13_lv_pmos ad=0.1215p pd=1.04u as=0.1215p ps=1.04u w=0.6u l=0.13u pre_layout=0
X6 x3_outp p[2] ctrl vss sg13_lv_nmos ad=60.75f pd=0.74u as=60.75f ps=0.74u w=0.3u l=0.13u pre_layout=0
X7 x3_outp p[2] vdd vdd sg13_lv_pmos ad=0.1215p pd=1.04u as=0.1215p ps=1.04u w=0.6u l=0.13u pre_layout=0
X8 p[4] x3_outp ctrl vss sg13_lv_nmos ad=60.75f pd=0.74u as=60.75f ps=0.74u w=0.3u l=0.13u pre_layout=0
X9 p[4] x3_outp vdd vdd sg13_lv_pmos ad=0.1215p pd=1.04u as=0.1215p ps=1.04u w=0.6u l=0.13u pre_layout=0
Cw0 ctrl vss 5.2e-15
Cw1 ctrl p[0] 2e-15
Cw2 p[0] p[1] 1e-15
Cw3 p[0] vss 6e-15
Cw4 ctrl p[1] 2e-15
Cw5 p[1] p[2] 1e-15
Cw6 p[1] vss 6e-15
Cw7 ctrl p[2] 2e-15
Cw8 p[2] x3_outp 1e-15
Cw9 p[2] vss 6e-15
Cw10 ctrl x3_outp 2e-15
Cw11 x3_outp p[4] 1e-15
Cw12 x3_outp vss 6e-15
Cw13 ctrl p[4] 2e-15
Cw14 p[4] p[0] 1e-15
Cw15 p[4] vss 6e-15
Cw16 vdd vss 3.1e-15
.ends ring
