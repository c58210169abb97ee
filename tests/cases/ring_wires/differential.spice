* ring, extracted by Magic
.subckt ring vdd ctrl vss
X0 p[0] p[4] ctrl vss sg13_lv_nmos ad=60.75f pd=0.74u as=60.75f ps=0.74u w=0.3u l=0.13u pre_layout=0
X1 p[0] p[4] vdd vdd sg13_lv_pmos ad=0.1215p pd=1.04u as=0.1215p ps=1.04u w=0.6u l=0.13u pre_layout=0
X2 n[0] n[4] ctrl vss sg13_lv_nmos ad=60.75f pd=0.74u as=60.75f ps=0.74u w=0.3u l=0.13u pre_layout=0
X3 n[0] n[4] vdd vdd sg13_lv_pmos ad=0.1215p pd=1.04u as=0.1215p ps=1.04u w=0.6u l=0.13u pre_layout=0
X4 p[1] p[0] ctrl vss sg13_lv_nmos ad=60.75f pd=0.74u as=60.75f ps=0.74u w=0.3u l=0.13u pre_layout=0
X5 p[1] p[0] vdd vdd sg13_lv_pmos ad=0.1215p pd=1.04u as=0.1215p ps=1.04u w=0.6u l=0.13u pre_layout=0
X6 n[1] n[0] ctrl vss sg13_lv_nmos ad=60.75f pd=0.74u as=60.75f ps=0.74u w=0.3u l=0.13u pre_layout=0
X7 n[1] n[0] vdd vdd sg13_lv_pmos ad=0.1215p pd=1.04u as=0.1215p ps=1.04u w=0.6u l=0.13u pre_layout=0
X8 p[2] p[1] ctrl vss sg13_lv_nmos ad=60.75f pd=0.74u as=60.75f ps=0.74u w=0.3u l=0.13u pre_layout=0
X9 p[2] p[1] vdd vdd sg13_lv_pmos ad=0.1215p pd=1.04u as=0.1215p ps=1.04u w=0.6u l=0.13u pre_layout=0
X10 n[2] n[1] ctrl vss sg13_lv_nmos ad=60.75f pd=0.74u as=60.75f ps=0.74u w=0.3u l=0.13u pre_layout=0
X11 n[2] n[1] vdd vdd sg13_lv_pmos ad=0.1215p pd=1.04u as=0.1215p ps=1.04u w=0.6u l=0.13u pre_layout=0
X12 p[3] p[2] ctrl vss sg13_lv_nmos ad=60.75f pd=0.74u as=60.75f ps=0.74u w=0.3u l=0.13u pre_layout=0
X13 p[3] p[2] vdd vdd sg13_lv_pmos ad=0.1215p pd=1.04u as=0.1215p ps=1.04u w=0.6u l=0.13u pre_layout=0
X14 n[3] n[2] ctrl vss sg13_lv_nmos ad=60.75f pd=0.74u as=60.75f ps=0.74u w=0.3u l=0.13u pre_layout=0
X15 n[3] n[2] vdd vdd sg13_lv_pmos ad=0.1215p pd=1.04u as=0.1215p ps=1.04u w=0.6u l=0.13u pre_layout=0
X16 p[4] p[3] ctrl vss sg13_lv_nmos ad=60.75f pd=0.74u as=60.75f ps=0.74u w=0.3u l=0.13u pre_layout=0
X17 p[4] p[3] vdd vdd sg13_lv_pmos ad=0.1215p pd=1.04u as=0.1215p ps=1.04u w=0.6u l=0.13u pre_layout=0
X18 n[4] n[3] ctrl vss sg13_lv_nmos ad=60.75f pd=0.74u as=60.75f ps=0.74u w=0.3u l=0.13u pre_layout=0
X19 n[4] n[3] vdd vdd sg13_lv_pmos ad=0.1215p pd=1.04u as=0.1215p ps=1.04u w=0.6u l=0.13u pre_layout=0
Cw0 ctrl vss 5.2e-15
Cw1 ctrl p[0] 2e-15
Cw2 p[0] p[1] 1e-15
Cw3 p[0] vss 6e-15
Cw4 ctrl p[1] 2e-15
Cw5 p[1] p[2] 1e-15
Cw6 p[1] vss 6e-15
Cw7 ctrl p[2] 2e-15
Cw8 p[2] p[3] 1e-15
Cw9 p[2] vss 6e-15
Cw10 ctrl p[3] 2e-15
Cw11 p[3] p[4] 1e-15
Cw12 p[3] vss 6e-15
Cw13 ctrl p[4] 2e-15
Cw14 p[4] p[0] 1e-15
Cw15 p[4] vss 6e-15
Cw16 ctrl n[0] 2e-15
Cw17 n[0] n[1] 1e-15
Cw18 n[0] vss 6e-15
Cw19 ctrl n[1] 2e-15
Cw20 n[1] n[2] 1e-15
Cw21 n[1] vss 6e-15
Cw22 ctrl n[2] 2e-15
Cw23 n[2] n[3] 1e-15
Cw24 n[2] vss 6e-15
Cw25 ctrl n[3] 2e-15
Cw26 n[3] n[4] 1e-15
Cw27 n[3] vss 6.5e-15
Cw28 ctrl n[4] 2e-15
Cw29 n[4] n[0] 1e-15
Cw30 n[4] vss 6e-15
Cw31 vdd vss 3.1e-15
.ends ring
