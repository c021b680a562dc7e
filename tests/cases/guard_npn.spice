* npn_unit: one npn13G2 with two emitters, for the guard-ring check

.subckt npn_unit C B E VSS
XQ1 C B E VSS npn13G2 Nx=2
.ends npn_unit
