* a small difference network for the gradient bench's tests: R1 one unit, R2 two of five times its length
.subckt csa_network SP SN REF OUT AP AM VDD VSS
XR1P SP AP VSS rppd w=1u l=1u m=1 b=0
XR1N SN AM VSS rppd w=1u l=1u m=1 b=0
VGP AP ap_gate 0
VGN AM am_gate 0
XR2P1 ap_gate ap_1 VSS rppd w=1u l=5u m=1 b=0
XR2N1 am_gate am_1 VSS rppd w=1u l=5u m=1 b=0
XR2P2 ap_1 REF VSS rppd w=1u l=5u m=1 b=0
XR2N2 am_1 OUT VSS rppd w=1u l=5u m=1 b=0
.ends
