* guard_p, written by glade

.subckt guard_p vss
.ends guard_p
