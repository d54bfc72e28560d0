* A ring whose capacitor has lost its value
.subckt ring_garbled RING
Cw0 RING untied_substrate
Rsubstrate untied_substrate 0 1m
.ends ring_garbled
.subckt ring_unknown RING
Cw0 RING untied_substrate 3e-15
Q1 RING untied_substrate 0 npn13G2
.ends ring_unknown
.subckt ring_bad_value RING
Cw0 RING untied_substrate 3e-15x
.ends ring_bad_value
.subckt ring_bare RING
Rsubstrate untied_substrate 0 1m
.ends ring_bare
