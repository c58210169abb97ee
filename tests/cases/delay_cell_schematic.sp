.subckt delay_cell inp inn outp outn vdd ctrl vss

* main inverters
XMN1 outp inp ctrl vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP1 outp inp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMN2 outn inn ctrl vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP2 outn inn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* auxiliary inverters, back to back
XMNA1 outp outn ctrl vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMPA1 outp outn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMNA2 outn outp ctrl vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMPA2 outn outp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

.ends delay_cell
