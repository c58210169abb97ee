resistive-input VCO of the study ring, at one input level, entered from power-up at the top of the range

.param vin=1.0
.param tramp=1n
.param cphase=12f
.param edge=50p

* R1 is s1 groups in series of p1 unit fingers in parallel, R2 likewise; the unit finger is rppd of
* 1 um by 8 um, and s1 and s2 run from 1 to 4
* s1 and s2 have no default here: ngspice's .if reads the last definition of a parameter, so a
* default in the deck would hide the value that the run sets; p1 and p2 have none either, so that
* every run names its resistors
.param series1={s1} series2={s2} parallel1={p1} parallel2={p2}
.param unit_w=1u unit_l=8u

* the top of the range is entered from power-up: the supply ramps from a discharged ring and start is
* released two period bounds after the ramp; every other level starts from the operating point with
* start held low, released at 1 ns
.param powerup={vin > 0.999 ? 1 : 0}
.param ratio={s1 * p2 / (p1 * s2)}
.param vring={vdd - vin / (1 + ratio)}
.param bound={4n * vring / ((vring - 0.5) * (vring - 0.5))}
.param hold_bounds=2
.param release={powerup > 0.5 ? tramp + hold_bounds * bound : 1n}
.param supply_start={powerup > 0.5 ? 0 : vdd}
.param settle=1
.param counted=4
.param steps=600
.csparam coarse_step={bound / 100}
.csparam coarse_stop={release + 4 * bound}
.csparam release={release}
.csparam first={settle + 1}
.csparam last={settle + counted + 1}
.csparam periods={settle + counted + 2}
.csparam counted={counted}
.csparam steps={steps}
.csparam vin={vin}
.csparam powerup={powerup}
.csparam r1_units={s1 / p1}
.csparam r2_units={s2 / p2}

vsupply vdd 0 pwl(0 {supply_start} {tramp} {vdd})
vstart start 0 pwl(0 0 {release} 0 {release + edge} {vdd})
vinput vin 0 {vin}

.if (series1 == 1)
xr1_1 vin ctrl 0 rppd w={unit_w} l={unit_l} m={parallel1}
.elseif (series1 == 2)
xr1_1 vin r1_1 0 rppd w={unit_w} l={unit_l} m={parallel1}
xr1_2 r1_1 ctrl 0 rppd w={unit_w} l={unit_l} m={parallel1}
.elseif (series1 == 3)
xr1_1 vin r1_1 0 rppd w={unit_w} l={unit_l} m={parallel1}
xr1_2 r1_1 r1_2 0 rppd w={unit_w} l={unit_l} m={parallel1}
xr1_3 r1_2 ctrl 0 rppd w={unit_w} l={unit_l} m={parallel1}
.elseif (series1 == 4)
xr1_1 vin r1_1 0 rppd w={unit_w} l={unit_l} m={parallel1}
xr1_2 r1_1 r1_2 0 rppd w={unit_w} l={unit_l} m={parallel1}
xr1_3 r1_2 r1_3 0 rppd w={unit_w} l={unit_l} m={parallel1}
xr1_4 r1_3 ctrl 0 rppd w={unit_w} l={unit_l} m={parallel1}
.else
* a series count outside 1 to 4 divides by zero here, which voids the run
rinvalid1 vin ctrl {1 / (series1 - series1)}
.endif
.if (series2 == 1)
xr2_1 ctrl 0 0 rppd w={unit_w} l={unit_l} m={parallel2}
.elseif (series2 == 2)
xr2_1 ctrl r2_1 0 rppd w={unit_w} l={unit_l} m={parallel2}
xr2_2 r2_1 0 0 rppd w={unit_w} l={unit_l} m={parallel2}
.elseif (series2 == 3)
xr2_1 ctrl r2_1 0 rppd w={unit_w} l={unit_l} m={parallel2}
xr2_2 r2_1 r2_2 0 rppd w={unit_w} l={unit_l} m={parallel2}
xr2_3 r2_2 0 0 rppd w={unit_w} l={unit_l} m={parallel2}
.elseif (series2 == 4)
xr2_1 ctrl r2_1 0 rppd w={unit_w} l={unit_l} m={parallel2}
xr2_2 r2_1 r2_2 0 rppd w={unit_w} l={unit_l} m={parallel2}
xr2_3 r2_2 r2_3 0 rppd w={unit_w} l={unit_l} m={parallel2}
xr2_4 r2_3 0 0 rppd w={unit_w} l={unit_l} m={parallel2}
.else
* a series count outside 1 to 4 divides by zero here, which voids the run
rinvalid2 ctrl 0 {1 / (series2 - series2)}
.endif

* one unit finger on its own net, for the resistors' values at the corner
vsense sense 0 0.1
xsense sense 0 0 rppd w={unit_w} l={unit_l}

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

* after a power-up every node starts at 0 V
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

if $&powerup > 0.5
  tran $&coarse_step $&coarse_stop uic
else
  tran $&coarse_step $&coarse_stop
end
let diff = v(p0) - v(p15)
meas tran swing max diff from=$&release to=$&coarse_stop
let level = 0.6 * swing
set threshold = $&level
meas tran coarse_rise when diff=$threshold rise=2 from=$&release to=$&coarse_stop
meas tran coarse_next when diff=$threshold rise=3 from=$&release to=$&coarse_stop
let period = coarse_next - coarse_rise
let step = period / steps
let stop = release + periods * period
set step = $&step
set stop = $&stop

* the record starts at the release, so the hold is simulated but not written
if $&powerup > 0.5
  tran $step $stop $&release uic
else
  tran $step $stop $&release
end
let diff = v(p0) - v(p15)
meas tran t_first when diff=$threshold rise=$&first from=$&release to=$stop
meas tran t_last when diff=$threshold rise=$&last from=$&release to=$stop
meas tran vctrl_avg avg v(ctrl) from=$&t_first to=$&t_last
meas tran i_vdd avg i(vsupply) from=$&t_first to=$&t_last
meas tran i_vin avg i(vinput) from=$&t_first to=$&t_last
meas tran i_sense avg i(vsense) from=$&t_first to=$&t_last
let f_mhz = counted / (t_last - t_first) / 1e6
let vctrl_v = vctrl_avg
let vring_v = v(vdd)[length(v(vdd)) - 1] - vctrl_avg
let idd_ua = -i_vdd * 1e6
let iin_ua = -i_vin * 1e6
let r1_ohm = -0.1 / i_sense * r1_units
let r2_ohm = -0.1 / i_sense * r2_units
print f_mhz
print vctrl_v
print vring_v
print idd_ua
print iin_ua
print r1_ohm
print r2_ohm
print f_mhz > meas_f_mhz.txt
wrdata phases.dat v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(p9) v(p10) v(p11) v(p12) v(p13) v(p14) v(p15) v(p16) v(p17) v(p18) v(p19) v(p20) v(p21) v(p22) v(p23) v(p24) v(p25) v(p26) v(p27) v(p28) v(p29) v(ctrl)
.endc

.end
