delay_cell chain at tt, 27 C, ring voltage 1.2 V

.lib cornerMOSlv.lib mos_tt
.include delay_cell_schematic.sp
.temp 27

.param vdd=1.2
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

.meas tran x1_fall when v(p1)=v(n1) fall=1 from={start} to={start + half}
.meas tran x2_rise when v(p2)=v(n2) rise=1 from={start} to={start + half}
.meas tran x1_rise when v(p1)=v(n1) rise=1 from={start + half} to={start + 2 * half}
.meas tran x2_fall when v(p2)=v(n2) fall=1 from={start + half} to={start + 2 * half}
.meas tran delay_ps param='(x2_rise - x1_fall + x2_fall - x1_rise) / 2 * 1e12'

.end
