* Hand-written case: a cell that uses the library cell rfnmos_8x4 but lacks its subcircuit

.subckt lost_case_rfnmos_8x4 D G S VSS
Xdev D G S VSS rfnmos_8x4
.ends lost_case_rfnmos_8x4
