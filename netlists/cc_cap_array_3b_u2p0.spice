* cc_cap_array_3b_u2p0: 3-bit binary common-centroid cap_cmim array, 4 x 2 units of 2.0 um in a ring of 16 dummies
* The dummies grow outward to 2.24 um to hold a Vmim under the VSS TopMetal1 ring.

.subckt cc_cap_array_3b_u2p0 TOP B2 B1 B0 BT VSS
XC2 TOP B2 cap_cmim w=2.0u l=2.0u m=4
XC1 TOP B1 cap_cmim w=2.0u l=2.0u m=2
XC0 TOP B0 cap_cmim w=2.0u l=2.0u m=1
XCT TOP BT cap_cmim w=2.0u l=2.0u m=1
XCDC VSS VSS cap_cmim w=2.24u l=2.24u m=4
XCDX VSS VSS cap_cmim w=2.24u l=2.0u m=4
XCDY VSS VSS cap_cmim w=2.0u l=2.24u m=8
.ends cc_cap_array_3b_u2p0
