* mirror, written by glade

.subckt mirror iref iout vss
XMREF iref iref vss vss sg13_lv_nmos w=4u l=0.5u ng=4
XMOUT iout iref vss vss sg13_lv_nmos w=4u l=0.5u ng=4
XMD1 vss vss vss vss sg13_lv_nmos w=1u l=0.5u ng=1
XMD2 vss vss vss vss sg13_lv_nmos w=1u l=0.5u ng=1
.ends mirror
