two resistive-input VCOs of the study ring at equal inputs, for the pair's mismatch

.param vin=0.6
.param cphase=12f
.param edge=50p
.param release=1n
.param settle=1
.param counted=4
.param steps=600

* R1 is 4 unit fingers in parallel and R2 is 8, each finger its own device so that each takes its own
* mismatch; mm_res = 0 leaves the resistors without mismatch
.param unit_w=1u unit_l=8u
.param mm_res=1

* the bound is about two periods of the slower ring at 0.6 V
.param bound=10n
.csparam coarse_step={bound / 100}
.csparam coarse_stop={release + 4 * bound}
.csparam release={release}
.csparam first={settle + 1}
.csparam last={settle + counted + 1}
.csparam periods={settle + counted + 2}
.csparam counted={counted}
.csparam steps={steps}

vsupplya vdda 0 {vdd}
vsupplyb vddb 0 {vdd}
vstart start 0 pwl(0 0 {release} 0 {release + edge} {vdd})
vinputp vinp 0 {vin}
vinputn vinn 0 {vin}

xr1a_1 vinp ctrla 0 rppd w={unit_w} l={unit_l} mm_ok={mm_res}
xr1a_2 vinp ctrla 0 rppd w={unit_w} l={unit_l} mm_ok={mm_res}
xr1a_3 vinp ctrla 0 rppd w={unit_w} l={unit_l} mm_ok={mm_res}
xr1a_4 vinp ctrla 0 rppd w={unit_w} l={unit_l} mm_ok={mm_res}
xr2a_1 ctrla 0 0 rppd w={unit_w} l={unit_l} mm_ok={mm_res}
xr2a_2 ctrla 0 0 rppd w={unit_w} l={unit_l} mm_ok={mm_res}
xr2a_3 ctrla 0 0 rppd w={unit_w} l={unit_l} mm_ok={mm_res}
xr2a_4 ctrla 0 0 rppd w={unit_w} l={unit_l} mm_ok={mm_res}
xr2a_5 ctrla 0 0 rppd w={unit_w} l={unit_l} mm_ok={mm_res}
xr2a_6 ctrla 0 0 rppd w={unit_w} l={unit_l} mm_ok={mm_res}
xr2a_7 ctrla 0 0 rppd w={unit_w} l={unit_l} mm_ok={mm_res}
xr2a_8 ctrla 0 0 rppd w={unit_w} l={unit_l} mm_ok={mm_res}
xr1b_1 vinn ctrlb 0 rppd w={unit_w} l={unit_l} mm_ok={mm_res}
xr1b_2 vinn ctrlb 0 rppd w={unit_w} l={unit_l} mm_ok={mm_res}
xr1b_3 vinn ctrlb 0 rppd w={unit_w} l={unit_l} mm_ok={mm_res}
xr1b_4 vinn ctrlb 0 rppd w={unit_w} l={unit_l} mm_ok={mm_res}
xr2b_1 ctrlb 0 0 rppd w={unit_w} l={unit_l} mm_ok={mm_res}
xr2b_2 ctrlb 0 0 rppd w={unit_w} l={unit_l} mm_ok={mm_res}
xr2b_3 ctrlb 0 0 rppd w={unit_w} l={unit_l} mm_ok={mm_res}
xr2b_4 ctrlb 0 0 rppd w={unit_w} l={unit_l} mm_ok={mm_res}
xr2b_5 ctrlb 0 0 rppd w={unit_w} l={unit_l} mm_ok={mm_res}
xr2b_6 ctrlb 0 0 rppd w={unit_w} l={unit_l} mm_ok={mm_res}
xr2b_7 ctrlb 0 0 rppd w={unit_w} l={unit_l} mm_ok={mm_res}
xr2b_8 ctrlb 0 0 rppd w={unit_w} l={unit_l} mm_ok={mm_res}

xringa pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 pa8 pa9 pa10 pa11 pa12 pa13 pa14
+ pa15 pa16 pa17 pa18 pa19 pa20 pa21 pa22 pa23 pa24 pa25 pa26 pa27 pa28 pa29 start vdda ctrla 0 vco_ring
xringb pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 pb10 pb11 pb12 pb13 pb14
+ pb15 pb16 pb17 pb18 pb19 pb20 pb21 pb22 pb23 pb24 pb25 pb26 pb27 pb28 pb29 start vddb ctrlb 0 vco_ring

ca0 pa0 0 {cphase}
ca1 pa1 0 {cphase}
ca2 pa2 0 {cphase}
ca3 pa3 0 {cphase}
ca4 pa4 0 {cphase}
ca5 pa5 0 {cphase}
ca6 pa6 0 {cphase}
ca7 pa7 0 {cphase}
ca8 pa8 0 {cphase}
ca9 pa9 0 {cphase}
ca10 pa10 0 {cphase}
ca11 pa11 0 {cphase}
ca12 pa12 0 {cphase}
ca13 pa13 0 {cphase}
ca14 pa14 0 {cphase}
ca15 pa15 0 {cphase}
ca16 pa16 0 {cphase}
ca17 pa17 0 {cphase}
ca18 pa18 0 {cphase}
ca19 pa19 0 {cphase}
ca20 pa20 0 {cphase}
ca21 pa21 0 {cphase}
ca22 pa22 0 {cphase}
ca23 pa23 0 {cphase}
ca24 pa24 0 {cphase}
ca25 pa25 0 {cphase}
ca26 pa26 0 {cphase}
ca27 pa27 0 {cphase}
ca28 pa28 0 {cphase}
ca29 pa29 0 {cphase}

cb0 pb0 0 {cphase}
cb1 pb1 0 {cphase}
cb2 pb2 0 {cphase}
cb3 pb3 0 {cphase}
cb4 pb4 0 {cphase}
cb5 pb5 0 {cphase}
cb6 pb6 0 {cphase}
cb7 pb7 0 {cphase}
cb8 pb8 0 {cphase}
cb9 pb9 0 {cphase}
cb10 pb10 0 {cphase}
cb11 pb11 0 {cphase}
cb12 pb12 0 {cphase}
cb13 pb13 0 {cphase}
cb14 pb14 0 {cphase}
cb15 pb15 0 {cphase}
cb16 pb16 0 {cphase}
cb17 pb17 0 {cphase}
cb18 pb18 0 {cphase}
cb19 pb19 0 {cphase}
cb20 pb20 0 {cphase}
cb21 pb21 0 {cphase}
cb22 pb22 0 {cphase}
cb23 pb23 0 {cphase}
cb24 pb24 0 {cphase}
cb25 pb25 0 {cphase}
cb26 pb26 0 {cphase}
cb27 pb27 0 {cphase}
cb28 pb28 0 {cphase}
cb29 pb29 0 {cphase}

.control
set num_threads=1

tran $&coarse_step $&coarse_stop
let diffa = v(pa0) - v(pa15)
let diffb = v(pb0) - v(pb15)
meas tran swinga max diffa from=$&release to=$&coarse_stop
meas tran swingb max diffb from=$&release to=$&coarse_stop
let levela = 0.6 * swinga
let levelb = 0.6 * swingb
set thresholda = $&levela
set thresholdb = $&levelb
meas tran coarse_rise when diffa=$thresholda rise=2 from=$&release to=$&coarse_stop
meas tran coarse_next when diffa=$thresholda rise=3 from=$&release to=$&coarse_stop
let period = coarse_next - coarse_rise
let step = period / steps
let stop = release + (periods + 1) * period
set step = $&step
set stop = $&stop

tran $step $stop $&release
let diffa = v(pa0) - v(pa15)
let diffb = v(pb0) - v(pb15)
meas tran ta_first when diffa=$thresholda rise=$&first from=$&release to=$stop
meas tran ta_last when diffa=$thresholda rise=$&last from=$&release to=$stop
meas tran tb_first when diffb=$thresholdb rise=$&first from=$&release to=$stop
meas tran tb_last when diffb=$thresholdb rise=$&last from=$&release to=$stop
meas tran ia_vdd avg i(vsupplya) from=$&ta_first to=$&ta_last
meas tran ib_vdd avg i(vsupplyb) from=$&tb_first to=$&tb_last
let fa_mhz = counted / (ta_last - ta_first) / 1e6
let fb_mhz = counted / (tb_last - tb_first) / 1e6
let mismatch_pct = 100 * (fa_mhz - fb_mhz) / ((fa_mhz + fb_mhz) / 2)
let idda_ma = -ia_vdd * 1e3
let iddb_ma = -ib_vdd * 1e3
print fa_mhz
print fb_mhz
print mismatch_pct
print idda_ma
print iddb_ma
.endc

.end
