delay_cell stage delay and output skew in a chain of four cells

.param vring=1.2
.param edge=50p
.param start=1n
.param half=5n

vsupply vdd 0 {vdd}
vctrl ctrl 0 {vdd - vring}
vinp inp 0 pulse({vdd - vring} {vdd} {start} {edge} {edge} {half - edge} {2 * half})
vinn inn 0 pulse({vdd} {vdd - vring} {start} {edge} {edge} {half - edge} {2 * half})

x1 inp inn p1 n1 vdd ctrl 0 delay_cell
x2 p1 n1 p2 n2 vdd ctrl 0 delay_cell
x3 p2 n2 p3 n3 vdd ctrl 0 delay_cell
x4 p3 n3 p4 n4 vdd ctrl 0 delay_cell

.tran 5p {start + 2 * half}

* differential crossings, inp rising then falling
.meas tran x1_fall when v(p1)=v(n1) fall=1 from={start} to={start + half}
.meas tran x2_rise when v(p2)=v(n2) rise=1 from={start} to={start + half}
.meas tran x1_rise when v(p1)=v(n1) rise=1 from={start + half} to={start + 2 * half}
.meas tran x2_fall when v(p2)=v(n2) fall=1 from={start + half} to={start + 2 * half}
.meas tran delay_ps param='(x2_rise - x1_fall + x2_fall - x1_rise) / 2 * 1e12'

* middle cell outputs through mid-rail
.meas tran p2_rise when v(p2)={vdd - vring / 2} rise=1 from={start} to={start + half}
.meas tran n2_fall when v(n2)={vdd - vring / 2} fall=1 from={start} to={start + half}
.meas tran p2_fall when v(p2)={vdd - vring / 2} fall=1 from={start + half} to={start + 2 * half}
.meas tran n2_rise when v(n2)={vdd - vring / 2} rise=1 from={start + half} to={start + 2 * half}
.meas tran skew_ps param='max(abs(p2_rise - n2_fall), abs(p2_fall - n2_rise)) * 1e12'

.end
