* vco_ring, written by glade

.subckt vco_ring_delay inp inn outp outn vdd ctrl vss
XMN1 outp inp ctrl vss sg13_lv_nmos w=2.4u l=0.13u ng=4
XMP1 outp inp vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=4
XMNA1 outp outn ctrl vss sg13_lv_nmos w=1.2u l=0.13u ng=2
XMPA1 outp outn vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2
XMN2 outn inn ctrl vss sg13_lv_nmos w=2.4u l=0.13u ng=4
XMP2 outn inn vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=4
XMNA2 outn outp ctrl vss sg13_lv_nmos w=1.2u l=0.13u ng=2
XMPA2 outn outp vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2
.ends vco_ring_delay

.subckt vco_ring_hold outp outn gp gn vdd ctrl vss
XMHP outp gp vdd vdd sg13_lv_pmos w=9.6u l=0.13u ng=8
XMHN outn gn vdd vdd sg13_lv_pmos w=9.6u l=0.13u ng=8
.ends vco_ring_hold

.subckt vco_ring p[0] p[1] p[2] p[3] p[4] p[5] p[6] p[7] p[8] p[9] p[10] p[11] p[12] p[13] p[14] p[15] p[16] p[17] p[18] p[19] p[20] p[21] p[22] p[23] p[24] p[25] p[26] p[27] p[28] p[29] start vdd ctrl vss
XS0 p[14] p[29] p[0] p[15] vdd ctrl vss vco_ring_delay
XH0 p[0] p[15] vdd start vdd ctrl vss vco_ring_hold
XS1 p[0] p[15] p[16] p[1] vdd ctrl vss vco_ring_delay
XH1 p[16] p[1] vdd vdd vdd ctrl vss vco_ring_hold
XS2 p[16] p[1] p[2] p[17] vdd ctrl vss vco_ring_delay
XH2 p[2] p[17] vdd vdd vdd ctrl vss vco_ring_hold
XS3 p[2] p[17] p[18] p[3] vdd ctrl vss vco_ring_delay
XH3 p[18] p[3] vdd vdd vdd ctrl vss vco_ring_hold
XS4 p[18] p[3] p[4] p[19] vdd ctrl vss vco_ring_delay
XH4 p[4] p[19] vdd vdd vdd ctrl vss vco_ring_hold
XS5 p[4] p[19] p[20] p[5] vdd ctrl vss vco_ring_delay
XH5 p[20] p[5] vdd vdd vdd ctrl vss vco_ring_hold
XS6 p[20] p[5] p[6] p[21] vdd ctrl vss vco_ring_delay
XH6 p[6] p[21] vdd vdd vdd ctrl vss vco_ring_hold
XS7 p[6] p[21] p[22] p[7] vdd ctrl vss vco_ring_delay
XH7 p[22] p[7] vdd vdd vdd ctrl vss vco_ring_hold
XS8 p[22] p[7] p[8] p[23] vdd ctrl vss vco_ring_delay
XH8 p[8] p[23] vdd vdd vdd ctrl vss vco_ring_hold
XS9 p[8] p[23] p[24] p[9] vdd ctrl vss vco_ring_delay
XH9 p[24] p[9] vdd vdd vdd ctrl vss vco_ring_hold
XS10 p[24] p[9] p[10] p[25] vdd ctrl vss vco_ring_delay
XH10 p[10] p[25] vdd vdd vdd ctrl vss vco_ring_hold
XS11 p[10] p[25] p[26] p[11] vdd ctrl vss vco_ring_delay
XH11 p[26] p[11] vdd vdd vdd ctrl vss vco_ring_hold
XS12 p[26] p[11] p[12] p[27] vdd ctrl vss vco_ring_delay
XH12 p[12] p[27] vdd vdd vdd ctrl vss vco_ring_hold
XS13 p[12] p[27] p[28] p[13] vdd ctrl vss vco_ring_delay
XH13 p[28] p[13] vdd vdd vdd ctrl vss vco_ring_hold
XS14 p[28] p[13] p[14] p[29] vdd ctrl vss vco_ring_delay
XH14 p[14] p[29] start vdd vdd ctrl vss vco_ring_hold
XSdam1 vss vdd dam1_outp dam1_outn vdd ctrl vss vco_ring_delay
XHdam1 dam1_outp dam1_outn vdd vdd vdd ctrl vss vco_ring_hold
XSda8 vss vdd da8_outp da8_outn vdd ctrl vss vco_ring_delay
XHda8 da8_outp da8_outn vdd vdd vdd ctrl vss vco_ring_hold
XSdbm1 vss vdd dbm1_outp dbm1_outn vdd ctrl vss vco_ring_delay
XHdbm1 dbm1_outp dbm1_outn vdd vdd vdd ctrl vss vco_ring_hold
XSdb0 vss vdd db0_outp db0_outn vdd ctrl vss vco_ring_delay
XHdb0 db0_outp db0_outn vdd vdd vdd ctrl vss vco_ring_hold
XSdb8 vss vdd db8_outp db8_outn vdd ctrl vss vco_ring_delay
XHdb8 db8_outp db8_outn vdd vdd vdd ctrl vss vco_ring_hold
.ends vco_ring
