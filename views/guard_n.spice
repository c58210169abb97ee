* guard_n, written by glade

.subckt guard_n vdd
.ends guard_n
