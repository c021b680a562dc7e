* cc_cap_array_7b_u2p6: 7-bit binary common-centroid cap_cmim array, 16 x 8 units of 2.6 um in a ring of 52 dummies

.subckt cc_cap_array_7b_u2p6 TOP B6 B5 B4 B3 B2 B1 B0 BT VSS
XC6 TOP B6 cap_cmim w=2.6u l=2.6u m=64
XC5 TOP B5 cap_cmim w=2.6u l=2.6u m=32
XC4 TOP B4 cap_cmim w=2.6u l=2.6u m=16
XC3 TOP B3 cap_cmim w=2.6u l=2.6u m=8
XC2 TOP B2 cap_cmim w=2.6u l=2.6u m=4
XC1 TOP B1 cap_cmim w=2.6u l=2.6u m=2
XC0 TOP B0 cap_cmim w=2.6u l=2.6u m=1
XCT TOP BT cap_cmim w=2.6u l=2.6u m=1
XCD VSS VSS cap_cmim w=2.6u l=2.6u m=52
.ends cc_cap_array_7b_u2p6
