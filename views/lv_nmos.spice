* lv_nmos, written by glade

.subckt lv_nmos d g s b
XM1 d g s b sg13_lv_nmos w=4u l=0.5u ng=4
.ends lv_nmos
