* ring, extracted by Magic
.subckt ring vdd ctrl vss
X0 x0_outp x4_outp ctrl vss sg13_lv_nmos ad=60.75f pd=0.74u as=60.75f ps=0.74u w=0.3u l=0.13u pre_layout=0
X1 x0_outp x4_outp vdd vdd sg13_lv_pmos ad=0.1215p pd=1.04u as=0.1215p ps=1.04u w=0.6u l=0.13u pre_layout=0
X2 x1_outp x0_outp ctrl vss sg13_lv_nmos ad=60.75f pd=0.74u as=60.75f ps=0.74u w=0.3u l=0.13u pre_layout=0
X3 x1_outp x0_outp vdd vdd sg13_lv_pmos ad=0.1215p pd=1.04u as=0.1215p ps=1.04u w=0.6u l=0.13u pre_layout=0
X4 x2_outp x1_outp ctrl vss sg13_lv_nmos ad=60.75f pd=0.74u as=60.75f ps=0.74u w=0.3u l=0.13u pre_layout=0
X5 x2_outp x1_outp vdd vdd sg13_lv_pmos ad=0.1215p pd=1.04u as=0.1215p ps=1.04u w=0.6u l=0.13u pre_layout=0
X6 x3_outp x2_outp ctrl vss sg13_lv_nmos ad=60.75f pd=0.74u as=60.75f ps=0.74u w=0.3u l=0.13u pre_layout=0
X7 x3_outp x2_outp vdd vdd sg13_lv_pmos ad=0.1215p pd=1.04u as=0.1215p ps=1.04u w=0.6u l=0.13u pre_layout=0
X8 x4_outp x3_outp ctrl vss sg13_lv_nmos ad=60.75f pd=0.74u as=60.75f ps=0.74u w=0.3u l=0.13u pre_layout=0
X9 x4_outp x3_outp vdd vdd sg13_lv_pmos ad=0.1215p pd=1.04u as=0.1215p ps=1.04u w=0.6u l=0.13u pre_layout=0
Cw0 ctrl vss 5.2e-15
Cw1 ctrl x0_outp 2e-15
Cw2 x0_outp x1_outp 1e-15
Cw3 x0_outp vss 6e-15
Cw4 ctrl x1_outp 2e-15
Cw5 x1_outp x2_outp 1e-15
Cw6 x1_outp vss 6e-15
Cw7 ctrl x2_outp 2e-15
Cw8 x2_outp x3_outp 1e-15
Cw9 x2_outp vss 6e-15
Cw10 ctrl x3_outp 2e-15
Cw11 x3_outp x4_outp 1e-15
Cw12 x3_outp vss 6e-15
Cw13 ctrl x4_outp 2e-15
Cw14 x4_outp x0_outp 1e-15
Cw15 x4_outp vss 6e-15
Cw16 vdd vss 3.1e-15
.ends ring
