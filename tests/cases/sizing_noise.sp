input-referred noise of the vco input divider, r1 from vin to ctrl and r2 from ctrl to ground

* r1_ohm and r2_ohm, written by the test beside this deck
.include sizing_noise_values.sp

vinput in 0 dc 0.6 ac 1
r1 in ctrl {r1_ohm}
r2 ctrl 0 {r2_ohm}

.temp 27
.noise v(ctrl) vinput dec 10 1k 1meg

.control
set num_threads=1
run
setplot noise1
let inoise_low = vecmin(inoise_spectrum)
let inoise_high = vecmax(inoise_spectrum)
echo "inoise_low = $&inoise_low"
echo "inoise_high = $&inoise_high"
.endc

.end
