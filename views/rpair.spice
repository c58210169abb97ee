* rpair, written by glade

.subckt rpair a1 a2 b1 b2 vss
XRA1 a1 a2 vss rppd w=0.5u l=6u b=0
XRA2 a1 a2 vss rppd w=0.5u l=6u b=0
XRA3 a1 a2 vss rppd w=0.5u l=6u b=0
XRA4 a1 a2 vss rppd w=0.5u l=6u b=0
XRB1 b1 b2 vss rppd w=0.5u l=6u b=0
XRB2 b1 b2 vss rppd w=0.5u l=6u b=0
XRB3 b1 b2 vss rppd w=0.5u l=6u b=0
XRB4 b1 b2 vss rppd w=0.5u l=6u b=0
XRD1 vss vss vss rppd w=0.5u l=6u b=0
XRD2 vss vss vss rppd w=0.5u l=6u b=0
.ends rpair
