* cc_cap_array_5b_u1p145: 5-bit binary common-centroid cap_cmim array, 8 x 4 units of 1.145 um in a ring of 28 dummies
* The dummies grow outward to 2.24 um to hold a Vmim under the VSS TopMetal1 ring.

.subckt cc_cap_array_5b_u1p145 TOP B4 B3 B2 B1 B0 BT VSS
XC4 TOP B4 cap_cmim w=1.145u l=1.145u m=16
XC3 TOP B3 cap_cmim w=1.145u l=1.145u m=8
XC2 TOP B2 cap_cmim w=1.145u l=1.145u m=4
XC1 TOP B1 cap_cmim w=1.145u l=1.145u m=2
XC0 TOP B0 cap_cmim w=1.145u l=1.145u m=1
XCT TOP BT cap_cmim w=1.145u l=1.145u m=1
XCDC VSS VSS cap_cmim w=2.24u l=2.24u m=4
XCDX VSS VSS cap_cmim w=2.24u l=1.145u m=8
XCDY VSS VSS cap_cmim w=1.145u l=2.24u m=16
.ends cc_cap_array_5b_u1p145
