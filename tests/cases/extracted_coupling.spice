* Hand-written: a cascode core in the form that signoff extract writes, with its drain split into pieces
* core, written by hand in the form of a cell that Magic extracted
.subckt core D G1 G2 S B
Cw0 D__label0xn0 G1__label4xn16 0.2f
Cw1 G1 D__label0xn2 0.05f
Cw2 D G2 3.0f
Cw3 G1 B 8.0f
Cw4 D__label0xn0 G1x 7.0f
Rw0 D D__label0xn0 0.5
Rw1 D D__label0xn2 0.5
.ends core
* bare, with no capacitor between its drain and its gate
.subckt bare D G1 G2 S B
Cw0 D G2 3.0f
Cw1 G1 B 8.0f
.ends bare
