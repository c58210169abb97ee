rpair resistances and mismatch

xdut a1 0 b1 0 0 rpair

va a1 0 dc 0.1
vb b1 0 dc 0.1

.control
op
let ra_ohm = v(a1) / -i(va)
let rb_ohm = v(b1) / -i(vb)
let mismatch_pct = 100 * (ra_ohm - rb_ohm) / ((ra_ohm + rb_ohm) / 2)
print ra_ohm
print rb_ohm
print mismatch_pct
.endc

.end
