* cc_cap_array_4b: 4-bit binary common-centroid cap_cmim array, 4 x 4 units in a ring of 20 dummies

.subckt cc_cap_array_4b TOP B3 B2 B1 B0 BT VSS
XC3 TOP B3 cap_cmim w=2.6u l=2.6u m=8
XC2 TOP B2 cap_cmim w=2.6u l=2.6u m=4
XC1 TOP B1 cap_cmim w=2.6u l=2.6u m=2
XC0 TOP B0 cap_cmim w=2.6u l=2.6u m=1
XCT TOP BT cap_cmim w=2.6u l=2.6u m=1
XCD VSS VSS cap_cmim w=2.6u l=2.6u m=20
.ends cc_cap_array_4b
