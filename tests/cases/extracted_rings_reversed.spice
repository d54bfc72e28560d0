* The same two rings, the larger first
* ring_large, written by hand in the form of a cell that Magic extracted
.subckt ring_large RING
Cw0 RING untied_substrate
+ 8.0e-15
Cw1 RING RING__2 1e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends ring_large
* ring_small, written by hand in the form of a cell that Magic extracted
.subckt ring_small RING
Cw0 RING untied_substrate 2.5e-15
Cw1 RING__1 untied_substrate 0.5f
Rw0 RING RING__1 0.25
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends ring_small
