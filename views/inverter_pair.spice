* inverter_pair, written by glade

.subckt inverter_pair in1 out1 in2 out2 vdd vss
XMN1 out1 in1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP1 out1 in1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMN2 out2 in2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP2 out2 in2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
.ends inverter_pair
