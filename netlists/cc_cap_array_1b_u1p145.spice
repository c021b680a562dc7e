* cc_cap_array_1b_u1p145: 1-bit binary cap_cmim array, 2 x 1 units of 1.145 um in a ring of 10 dummies
* 1.145 um is the smallest unit of MIM.f; the dummies grow outward to 2.24 um.

.subckt cc_cap_array_1b_u1p145 TOP B0 BT VSS
XC0 TOP B0 cap_cmim w=1.145u l=1.145u m=1
XCT TOP BT cap_cmim w=1.145u l=1.145u m=1
XCDC VSS VSS cap_cmim w=2.24u l=2.24u m=4
XCDX VSS VSS cap_cmim w=2.24u l=1.145u m=2
XCDY VSS VSS cap_cmim w=1.145u l=2.24u m=4
.ends cc_cap_array_1b_u1p145
