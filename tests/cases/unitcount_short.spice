* small, extracted by Magic
.subckt small B E T0 T1 T2 VSS
X0 net_1 B VSS rhigh l=8u w=3u b=0
X1 net_1 net_2 VSS rhigh l=8u w=3u b=0
X2 VSS VSS VSS rhigh l=8u w=3u b=0
X4 E net_4 VSS rhigh l=8u w=3u b=0
X5 net_2 VSS VSS rhigh l=8u w=3u b=0
X6 T0 net_5 VSS rhigh l=8u w=3u b=0
X7 net_5 T1 VSS rhigh l=8u w=3u b=0
X8 T1 net_6 VSS rhigh l=8u w=3u b=0
X9 net_6 T2 VSS rhigh l=8u w=3u b=0
X10 net_4 VSS VSS rhigh l=8u w=3u b=0
X11 T2 net_7 VSS rhigh l=8u w=3u b=0
X12 VSS net_7 VSS rhigh l=8u w=3u b=0
X13 VSS VSS VSS rhigh l=8u w=3u b=0
X14 B B E VSS npn13g2 nx=8
Cw0 B VSS 1.2e-15
Cw1 net_5 T1 3.3e-17
Rfloat0 net_6 0 1e15
.ends small
