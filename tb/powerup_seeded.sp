folded ring started from three wavefronts, start released after a hold

.param vin=0.6
.param r1=1.333k
.param r2=0.667k
.param cphase=12f
.param edge=50p
.param hold_bounds=2
.param hold={hold_bounds * bound}
* held = 0 leaves start high from the beginning, which shows what the hold changes
.param held=1
.param release={held > 0.5 ? hold : 0}

* a coarse run finds the period, which then sets the step and length of the measured run; the
* bound is about 1.8 times the schematic ring's period at tt, taken at the ring voltage that the
* resistors give without ring current, and the coarse run lasts four bounds after the release
.param vring={vdd - vin * r2 / (r1 + r2)}
.param bound={4n * vring / ((vring - 0.5) * (vring - 0.5))}
.param periods=6
.param steps=600
.csparam coarse_step={bound / 100}
.csparam coarse_stop={release + 4 * bound}
.csparam threshold={0.6 * vring}
.csparam release={release}
.csparam periods={periods}
.csparam steps={steps}

vsupply vdd 0 {vdd}
vstart start 0 pwl(0 0 {release} 0 {release + edge} {vdd})
vinput vin 0 {vin}
r1 vin ctrl {r1}
r2 ctrl 0 {r2}

xring p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14
+ p15 p16 p17 p18 p19 p20 p21 p22 p23 p24 p25 p26 p27 p28 p29 start vdd ctrl 0 ring

c0 p0 0 {cphase}
c1 p1 0 {cphase}
c2 p2 0 {cphase}
c3 p3 0 {cphase}
c4 p4 0 {cphase}
c5 p5 0 {cphase}
c6 p6 0 {cphase}
c7 p7 0 {cphase}
c8 p8 0 {cphase}
c9 p9 0 {cphase}
c10 p10 0 {cphase}
c11 p11 0 {cphase}
c12 p12 0 {cphase}
c13 p13 0 {cphase}
c14 p14 0 {cphase}
c15 p15 0 {cphase}
c16 p16 0 {cphase}
c17 p17 0 {cphase}
c18 p18 0 {cphase}
c19 p19 0 {cphase}
c20 p20 0 {cphase}
c21 p21 0 {cphase}
c22 p22 0 {cphase}
c23 p23 0 {cphase}
c24 p24 0 {cphase}
c25 p25 0 {cphase}
c26 p26 0 {cphase}
c27 p27 0 {cphase}
c28 p28 0 {cphase}
c29 p29 0 {cphase}

* phases in runs of five high and five low, three wavefronts ten phases apart, low at the unloaded
* ctrl level; the operating point holds them, and they are let go at the start of the transient
.ic v(p0)={vdd} v(p1)={vdd} v(p2)={vdd} v(p3)={vdd} v(p4)={vdd} v(p5)={vdd - vring}
+ v(p6)={vdd - vring} v(p7)={vdd - vring} v(p8)={vdd - vring} v(p9)={vdd - vring} v(p10)={vdd} v(p11)={vdd}
+ v(p12)={vdd} v(p13)={vdd} v(p14)={vdd} v(p15)={vdd - vring} v(p16)={vdd - vring} v(p17)={vdd - vring}
+ v(p18)={vdd - vring} v(p19)={vdd - vring} v(p20)={vdd} v(p21)={vdd} v(p22)={vdd} v(p23)={vdd}
+ v(p24)={vdd} v(p25)={vdd - vring} v(p26)={vdd - vring} v(p27)={vdd - vring} v(p28)={vdd - vring} v(p29)={vdd - vring}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

tran $&coarse_step $&coarse_stop
let diff = v(p0) - v(p15)
meas tran coarse_rise when diff=$&threshold rise=2 from=$&release to=$&coarse_stop
meas tran coarse_next when diff=$&threshold rise=3 from=$&release to=$&coarse_stop
let period = coarse_next - coarse_rise
let step = period / steps
let stop = release + periods * period
set step = $&step
set stop = $&stop

tran $step $stop
wrdata phases.dat v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(p9) v(p10) v(p11) v(p12) v(p13) v(p14) v(p15) v(p16) v(p17) v(p18) v(p19) v(p20) v(p21) v(p22) v(p23) v(p24) v(p25) v(p26) v(p27) v(p28) v(p29) v(ctrl)
.endc

.end
