ring start with three stages set
.lib cornerMOSlv.lib mos_tt
.option seed=1
.param wn=0.3u wp=0.6u tstop=200n
.include ring.cir

* stages 0, 5 and 10 set, every other node at 0 V
vsup vdd 0 1.2
.ic v(p0)=1.2 v(p1)=0 v(p2)=0 v(p3)=0 v(p4)=0 v(p5)=1.2
+ v(p6)=0 v(p7)=0 v(p8)=0 v(p9)=0 v(p10)=1.2 v(p11)=0
+ v(p12)=0 v(p13)=0 v(p14)=0 v(p15)=0 v(p16)=0 v(p17)=0
+ v(p18)=0 v(p19)=0 v(p20)=0 v(p21)=0 v(p22)=0 v(p23)=0
+ v(p24)=0 v(p25)=0 v(p26)=0 v(p27)=0 v(p28)=0 v(p29)=0

vin vin 0 0.6
r1 vin ctrl 1k
r2 ctrl 0 1k
xring p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14
+ p15 p16 p17 p18 p19 p20 p21 p22 p23 p24 p25 p26 p27 p28 p29 vdd ctrl 0 ring15 wn={wn} wp={wp}

.tran 20p {tstop} uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata phases.dat v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(p9) v(p10) v(p11) v(p12) v(p13) v(p14) v(p15) v(p16) v(p17) v(p18) v(p19) v(p20) v(p21) v(p22) v(p23) v(p24) v(p25) v(p26) v(p27) v(p28) v(p29) v(ctrl) v(vdd)
quit
.endc

.end
