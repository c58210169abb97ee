* delay cell and 15-stage ring

.subckt delay_cell inp inn outp outn vdd ctrl vss wn=0.3u wp=0.6u wna=0.15u wpa=0.3u len=0.13u
* main inverters
xmpa outn inp vdd vdd sg13_lv_pmos w={wp} l={len} ng=1
xmna outn inp ctrl vss sg13_lv_nmos w={wn} l={len} ng=1
xmpb outp inn vdd vdd sg13_lv_pmos w={wp} l={len} ng=1
xmnb outp inn ctrl vss sg13_lv_nmos w={wn} l={len} ng=1
* auxiliary latch
xapa outn outp vdd vdd sg13_lv_pmos w={wpa} l={len} ng=1
xana outn outp ctrl vss sg13_lv_nmos w={wna} l={len} ng=1
xapb outp outn vdd vdd sg13_lv_pmos w={wpa} l={len} ng=1
xanb outp outn ctrl vss sg13_lv_nmos w={wna} l={len} ng=1
.ends

* the cell does not invert differentially, so the loop closes crossed
.subckt ring15 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14
+ p15 p16 p17 p18 p19 p20 p21 p22 p23 p24 p25 p26 p27 p28 p29 vdd ctrl vss wn=0.3u wp=0.6u cload=8f
x0 p29 p14 p0 p15 vdd ctrl vss delay_cell wn={wn} wp={wp}
x1 p0 p15 p1 p16 vdd ctrl vss delay_cell wn={wn} wp={wp}
x2 p1 p16 p2 p17 vdd ctrl vss delay_cell wn={wn} wp={wp}
x3 p2 p17 p3 p18 vdd ctrl vss delay_cell wn={wn} wp={wp}
x4 p3 p18 p4 p19 vdd ctrl vss delay_cell wn={wn} wp={wp}
x5 p4 p19 p5 p20 vdd ctrl vss delay_cell wn={wn} wp={wp}
x6 p5 p20 p6 p21 vdd ctrl vss delay_cell wn={wn} wp={wp}
x7 p6 p21 p7 p22 vdd ctrl vss delay_cell wn={wn} wp={wp}
x8 p7 p22 p8 p23 vdd ctrl vss delay_cell wn={wn} wp={wp}
x9 p8 p23 p9 p24 vdd ctrl vss delay_cell wn={wn} wp={wp}
x10 p9 p24 p10 p25 vdd ctrl vss delay_cell wn={wn} wp={wp}
x11 p10 p25 p11 p26 vdd ctrl vss delay_cell wn={wn} wp={wp}
x12 p11 p26 p12 p27 vdd ctrl vss delay_cell wn={wn} wp={wp}
x13 p12 p27 p13 p28 vdd ctrl vss delay_cell wn={wn} wp={wp}
x14 p13 p28 p14 p29 vdd ctrl vss delay_cell wn={wn} wp={wp}
c0 p0 vss {cload}
c1 p1 vss {cload}
c2 p2 vss {cload}
c3 p3 vss {cload}
c4 p4 vss {cload}
c5 p5 vss {cload}
c6 p6 vss {cload}
c7 p7 vss {cload}
c8 p8 vss {cload}
c9 p9 vss {cload}
c10 p10 vss {cload}
c11 p11 vss {cload}
c12 p12 vss {cload}
c13 p13 vss {cload}
c14 p14 vss {cload}
c15 p15 vss {cload}
c16 p16 vss {cload}
c17 p17 vss {cload}
c18 p18 vss {cload}
c19 p19 vss {cload}
c20 p20 vss {cload}
c21 p21 vss {cload}
c22 p22 vss {cload}
c23 p23 vss {cload}
c24 p24 vss {cload}
c25 p25 vss {cload}
c26 p26 vss {cload}
c27 p27 vss {cload}
c28 p28 vss {cload}
c29 p29 vss {cload}
.ends
