* delay_cell_x4, written by glade

.subckt delay_cell_x4 inp inn outp outn vdd ctrl vss
XMN1 outp inp ctrl vss sg13_lv_nmos w=1.2u l=0.13u ng=2
XMP1 outp inp vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2
XMNA1 outp outn ctrl vss sg13_lv_nmos w=0.6u l=0.13u ng=2
XMPA1 outp outn vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XMN2 outn inn ctrl vss sg13_lv_nmos w=1.2u l=0.13u ng=2
XMP2 outn inn vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2
XMNA2 outn outp ctrl vss sg13_lv_nmos w=0.6u l=0.13u ng=2
XMPA2 outn outp vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
.ends delay_cell_x4
