* Hand-written case: a cell that takes the subcircuit of its device from another file

.include part_case.spice
.subckt include_case D G S VSS
Xdev D G S VSS part_case
.ends include_case
