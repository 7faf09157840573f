* the small network as an extraction gives it: units renamed and out of order, a dummy on VSS
.subckt csa_network SP SN REF OUT AP AM VDD VSS
X0 net_4_10 REF VSS rppd l=5u w=1u b=0
X1 VSS VSS VSS rppd l=1u w=1u b=0
X2 AM SN VSS rppd l=1u w=1u b=0
X3 am_gate net_20_60 VSS rppd l=5u w=1u b=0
X4 SP AP VSS rppd l=1u w=1u b=0
X5 OUT net_20_60 VSS rppd
+ l=5u w=1u b=0
X6 ap_gate net_4_10 VSS rppd l=5u w=1u b=0
V0 AP ap_gate 0
V1 AM am_gate 0
C0 AP AM 1f
.ends
