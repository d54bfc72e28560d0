* A schematic for the tests of guardtile.pex: a spiral and one RF finger below the top cell, written by hand
.subckt coil LA LB SUB
Xind LA LB SUB inductor2 w=6u s=2u d=60u nr_r=3 lead=20u
.ends coil

.subckt finger D G S B
XM1 D G S B sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
.ends finger

.subckt top IN G D VSS
Xind IN G VSS coil
Xdev D G VSS VSS finger
.ends top
