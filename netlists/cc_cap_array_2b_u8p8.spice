* cc_cap_array_2b_u8p8: 2-bit binary common-centroid cap_cmim array, 2 x 2 units of 8.8 um in a ring of 12 dummies
* 8.8 um is the largest unit whose 10 um Metal5 plate keeps the 0.24 um plate space.

.subckt cc_cap_array_2b_u8p8 TOP B1 B0 BT VSS
XC1 TOP B1 cap_cmim w=8.8u l=8.8u m=2
XC0 TOP B0 cap_cmim w=8.8u l=8.8u m=1
XCT TOP BT cap_cmim w=8.8u l=8.8u m=1
XCD VSS VSS cap_cmim w=8.8u l=8.8u m=12
.ends cc_cap_array_2b_u8p8
