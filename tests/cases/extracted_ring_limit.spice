* Rings either side of the 10 fF limit of the guard_ring_c row
.subckt ring_inside RING
Cw0 RING untied_substrate 9.99e-15
.ends ring_inside
.subckt ring_past RING
Cw0 RING untied_substrate 10.01e-15
.ends ring_past
