* cc_cap_array_4b_u1p31: 4-bit binary common-centroid cap_cmim array, 4 x 4 units of 1.31 um in a ring of 20 dummies
* 1.31 um is the smallest unit with two via stacks; the dummies grow outward to 2.24 um.

.subckt cc_cap_array_4b_u1p31 TOP B3 B2 B1 B0 BT VSS
XC3 TOP B3 cap_cmim w=1.31u l=1.31u m=8
XC2 TOP B2 cap_cmim w=1.31u l=1.31u m=4
XC1 TOP B1 cap_cmim w=1.31u l=1.31u m=2
XC0 TOP B0 cap_cmim w=1.31u l=1.31u m=1
XCT TOP BT cap_cmim w=1.31u l=1.31u m=1
XCDC VSS VSS cap_cmim w=2.24u l=2.24u m=4
XCDX VSS VSS cap_cmim w=2.24u l=1.31u m=8
XCDY VSS VSS cap_cmim w=1.31u l=2.24u m=8
.ends cc_cap_array_4b_u1p31
