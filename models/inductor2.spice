* models/inductor2.spice, written by python3 -m guardtile.spiral from the kit's interconnect file; edit the generator, not this file
* Pi model of the guardtile spiral: the series inductance and an R-L ladder for each metal's skin effect,
* the crossing capacitance from LA to LB, and at each port the oxide capacitance over a substrate R and C.
* Resistors carry aluminium's temperature coefficient; lengths are in m.
.subckt inductor2 LA LB SUB w=6e-06 s=2e-06 d=6e-05 nr_r=2 lead=2e-05
.param pi = 3.141592654
.param mu0 = 1.256637061e-06
.param eps0 = 8.854187813e-12
.param sheet_c1 = 1.07
.param sheet_c2 = 2.29
.param sheet_c3 = 0
.param sheet_c4 = 0.19
.param rs2 = 0.011
.param t2 = 3e-06
.param rs1 = 0.018
.param t1 = 2e-06
.param rv2 = 1.1
.param tv2_size = 9e-07
.param tv2_space = 1.06e-06
.param tv2_enclose = 5e-07
.param h2 = 1.163e-05
.param er_ox = 4.176955328
.param g12 = 2.8e-06
.param er_12 = 4.1
.param rho_sub = 0.5
.param eps_si = 11.9
.param rfloor = 1e-06
.param cfloor = 1e-21
.param n = {nr_r}
.param dout = {d + 2*n*w + 2*(n - 1)*s}
.param dmean = {(d + dout)/2}
.param fill = {(dout - d)/(dout + d)}
.param lspiral = {mu0*n*n*dmean*sheet_c1/2*(ln(sheet_c2/fill) + sheet_c3*fill + sheet_c4*fill*fill)}
.param lbar = {mu0*lead/(2*pi)*(ln(2*lead/(w + t2)) + 0.5 + 0.2235*(w + t2)/lead)}
.param mratio = {lead/(w + s)}
.param mbar = {mu0*lead/(2*pi)*(ln(mratio + sqrt(1 + mratio*mratio)) - sqrt(1 + 1/(mratio*mratio)) + 1/mratio)}
.param lext = {lspiral + 2*(lbar - mbar)}
.param lcross = {w*(2*sqrt(2) - 1) + s*(3*sqrt(2) - 2)}
.param len2 = {8*(sqrt(2) - 1)*n*dmean - s + (n - 1)*(2*(sqrt(2) - 1)*(w + s) - lcross) + 2*lead}
.param len1 = {(n - 1)*lcross}
.param vside = {max(1, floor((w - 2*tv2_enclose + tv2_space)/(tv2_size + tv2_space)))}
.param rdc2 = {rs2*len2/w}
.param rdc1 = {max(rs1*len1/w, rfloor)}
.param rvia = {max(2*(n - 1)*rv2/(vside*vside), rfloor)}
.param fc2 = {rs2*t2/(pi*mu0*t2*t2)}
.param fc1 = {rs1*t1/(pi*mu0*t1*t1)}
.param band = {n*w + (n - 1)*s}
.param cox = {eps0*er_ox*(8*(sqrt(2) - 1)*dmean*(n*w/h2 + 0.77 + 1.06*pow(band/h2, 0.25) + 1.06*sqrt(t2/h2)) + 2*lead*(w/h2 + 0.77 + 1.06*pow(w/h2, 0.25) + 1.06*sqrt(t2/h2)))}
.param cx = {max((n - 1)*eps0*er_12*w*w/g12, cfloor)}
.param footprint = {2*(sqrt(2) - 1)*dout*dout}
.param rsub = {rho_sub/(4*sqrt(footprint/pi))}
.param csub = {eps0*eps_si*rho_sub/rsub}
Lext LA t0 {lext}
R20 t0 m20 {rdc2} tc1=0.00353
R21 m20 m21 {2.02486*rdc2} tc1=0.00353
L21 m20 m21 {0.408382*rdc2/(2*pi*fc2)}
R22 m21 m22 {2.59127*rdc2} tc1=0.00353
L22 m21 m22 {0.11822*rdc2/(2*pi*fc2)}
R23 m22 m23 {5.50558*rdc2} tc1=0.00353
L23 m22 m23 {0.071336*rdc2/(2*pi*fc2)}
R24 m23 m24 {44.2033*rdc2} tc1=0.00353
L24 m23 m24 {0.0686241*rdc2/(2*pi*fc2)}
R10 m24 m10 {rdc1} tc1=0.00353
R11 m10 m11 {2.02486*rdc1} tc1=0.00353
L11 m10 m11 {0.408382*rdc1/(2*pi*fc1)}
R12 m11 m12 {2.59127*rdc1} tc1=0.00353
L12 m11 m12 {0.11822*rdc1/(2*pi*fc1)}
R13 m12 m13 {5.50558*rdc1} tc1=0.00353
L13 m12 m13 {0.071336*rdc1/(2*pi*fc1)}
R14 m13 m14 {44.2033*rdc1} tc1=0.00353
L14 m13 m14 {0.0686241*rdc1/(2*pi*fc1)}
Rvia m14 LB {rvia} tc1=0.00353
Cx LA LB {cx}
CoxLA LA sa {cox/2}
RsubLA sa SUB {2*rsub}
CsubLA sa SUB {csub/2}
CoxLB LB sb {cox/2}
RsubLB sb SUB {2*rsub}
CsubLB sb SUB {csub/2}
.ends inductor2
