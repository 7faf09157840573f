* an ideal rppd of 10 kohm a square for the gradient bench's tests
.subckt rppd 1 2 bn l=1u w=1u b=0
r1 1 2 {1e4*l/w}
.ends
