study ring under voltage control: frequency and ring current at one ring voltage

.param vring=1.2
.param cphase=12f
.param release=1n
.param edge=50p
.param settle=2
.param counted=5
.param steps=900

* a coarse run finds the period, which then sets the step and length of the measured run; the
* bound is two to four times the study ring's period, and the coarse run lasts four bounds
.param bound={4n * vring / ((vring - 0.5) * (vring - 0.5))}
.csparam coarse_step={bound / 100}
.csparam coarse_stop={release + 4 * bound}
.csparam first={settle + 1}
.csparam last={settle + counted + 1}
.csparam periods={settle + counted + 1}
.csparam threshold={0.6 * vring}
.csparam release={release}
.csparam counted={counted}
.csparam steps={steps}

vsupply vdd 0 {vdd}
vctrl ctrl 0 {vdd - vring}
vstart start 0 pwl(0 0 {release} 0 {release + edge} {vdd})

xring p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14
+ p15 p16 p17 p18 p19 p20 p21 p22 p23 p24 p25 p26 p27 p28 p29 start vdd ctrl 0 vco_ring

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
let diff = v(p0) - v(p15)
meas tran t_first when diff=$&threshold rise=$&first from=$&release to=$stop
meas tran t_last when diff=$&threshold rise=$&last from=$&release to=$stop
meas tran i_vdd avg i(vsupply) from=$&t_first to=$&t_last
let f_mhz = counted / (t_last - t_first) / 1e6
let idd_ua = -i_vdd * 1e6
print f_mhz
print idd_ua
print f_mhz > meas_f_mhz.txt
wrdata phases.dat v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(p9) v(p10) v(p11) v(p12) v(p13) v(p14) v(p15) v(p16) v(p17) v(p18) v(p19) v(p20) v(p21) v(p22) v(p23) v(p24) v(p25) v(p26) v(p27) v(p28) v(p29)
.endc

.end
