* lv_pmos, written by glade

.subckt lv_pmos d g s b
XM1 d g s b sg13_lv_pmos w=0.59u l=0.13u ng=2
.ends lv_pmos
