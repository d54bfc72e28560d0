* A stand-in for cascode_16x2 with so much feedback that k < 1 at 24 GHz, written by hand for the gain
* bench's maximum stable gain branch: 35 mS at 3.5 mA, 10 fF from D to G1, 2 kohm at D.
.subckt cascode_16x2 D G1 G2 S B
Bchannel D S I = 1m * exp((v(G1, S) - 0.8) / 0.1)
Cin G1 S 50f
Cfeedback D G1 10f
Rout D S 2k
Rg2 G2 B 1meg
.ends
