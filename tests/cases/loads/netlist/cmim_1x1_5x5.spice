* cmim_1x1_5x5, which carries no rating and needs none
.subckt cmim_1x1_5x5 PLUS MINUS
XC1 PLUS MINUS cap_cmim w=5u l=5u
.ends cmim_1x1_5x5
