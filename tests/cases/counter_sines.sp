two sine sources in antiphase at 123 MHz, with a common-mode ripple at 41 MHz

.param freq=123meg
.param ripple=41meg

vplus p0 mid sin(0 0.5 {freq})
vminus p15 mid sin(0 -0.5 {freq})
vmid mid 0 sin(0.6 0.2 {ripple})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

tran 10p 110n 0 10p
let diff = v(p0) - v(p15)
meas tran t_first when diff=0 rise=1 from=20n to=100n
meas tran t_last when diff=0 rise=10 from=20n to=100n
let f_mhz = 9 / (t_last - t_first) / 1e6
print f_mhz
print f_mhz > meas_f_mhz.txt
wrdata phases.dat v(p0) v(p15)
.endc

.end
