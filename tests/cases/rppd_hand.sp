rppd hand check, 4 fingers of w 0.5 um l 6 um

.lib cornerRES.lib res_typ

vdrive top 0 0.1
x1 top 0 0 rppd w=0.5e-6 l=6e-6 b=0
x2 top 0 0 rppd w=0.5e-6 l=6e-6 b=0
x3 top 0 0 rppd w=0.5e-6 l=6e-6 b=0
x4 top 0 0 rppd w=0.5e-6 l=6e-6 b=0

.control
set num_threads=1
option temp=27
op
let r_ohm = -v(top)/i(vdrive)
echo "r_ohm = $&r_ohm"

option temp=125
op
let r_hot_ohm = -v(top)/i(vdrive)
echo "r_hot_ohm = $&r_hot_ohm"
.endc

.end
