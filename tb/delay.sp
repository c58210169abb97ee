delay_cell and delay_cell_x4 stage delay and output skew, each in a chain of four cells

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

xw1 inp inn q1 m1 vdd ctrl 0 delay_cell_x4
xw2 q1 m1 q2 m2 vdd ctrl 0 delay_cell_x4
xw3 q2 m2 q3 m3 vdd ctrl 0 delay_cell_x4
xw4 q3 m3 q4 m4 vdd ctrl 0 delay_cell_x4

.tran 5p {start + 2 * half}

* differential crossings, inp rising then falling
.meas tran x1_fall when v(p1)=v(n1) fall=1 from={start} to={start + half}
.meas tran x2_rise when v(p2)=v(n2) rise=1 from={start} to={start + half}
.meas tran x1_rise when v(p1)=v(n1) rise=1 from={start + half} to={start + 2 * half}
.meas tran x2_fall when v(p2)=v(n2) fall=1 from={start + half} to={start + 2 * half}
.meas tran delay_ps param='(x2_rise - x1_fall + x2_fall - x1_rise) / 2 * 1e12'

.meas tran y1_fall when v(q1)=v(m1) fall=1 from={start} to={start + half}
.meas tran y2_rise when v(q2)=v(m2) rise=1 from={start} to={start + half}
.meas tran y1_rise when v(q1)=v(m1) rise=1 from={start + half} to={start + 2 * half}
.meas tran y2_fall when v(q2)=v(m2) fall=1 from={start + half} to={start + 2 * half}
.meas tran delay_x4_ps param='(y2_rise - y1_fall + y2_fall - y1_rise) / 2 * 1e12'

* second cell's outputs through mid-rail
.meas tran p2_rise when v(p2)={vdd - vring / 2} rise=1 from={start} to={start + half}
.meas tran n2_fall when v(n2)={vdd - vring / 2} fall=1 from={start} to={start + half}
.meas tran p2_fall when v(p2)={vdd - vring / 2} fall=1 from={start + half} to={start + 2 * half}
.meas tran n2_rise when v(n2)={vdd - vring / 2} rise=1 from={start + half} to={start + 2 * half}
.meas tran skew_ps param='max(abs(p2_rise - n2_fall), abs(p2_fall - n2_rise)) * 1e12'

.meas tran q2_rise when v(q2)={vdd - vring / 2} rise=1 from={start} to={start + half}
.meas tran m2_fall when v(m2)={vdd - vring / 2} fall=1 from={start} to={start + half}
.meas tran q2_fall when v(q2)={vdd - vring / 2} fall=1 from={start + half} to={start + 2 * half}
.meas tran m2_rise when v(m2)={vdd - vring / 2} rise=1 from={start + half} to={start + 2 * half}
.meas tran skew_x4_ps param='max(abs(q2_rise - m2_fall), abs(q2_fall - m2_rise)) * 1e12'

.end
