* Hand-written case: a cell that uses itself through another subcircuit

.subckt ring_case D G S VSS
Xback D G S VSS loop_case
.ends ring_case
.subckt loop_case D G S VSS
Xring D G S VSS ring_case
.ends loop_case
