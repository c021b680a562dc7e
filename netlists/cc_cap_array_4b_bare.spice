* cc_cap_array_4b_bare: 4-bit binary common-centroid cap_cmim array, 4 x 4 units of 2.6 um without a dummy ring
* VSS is the bit-line shield alone.

.subckt cc_cap_array_4b_bare TOP B3 B2 B1 B0 BT VSS
XC3 TOP B3 cap_cmim w=2.6u l=2.6u m=8
XC2 TOP B2 cap_cmim w=2.6u l=2.6u m=4
XC1 TOP B1 cap_cmim w=2.6u l=2.6u m=2
XC0 TOP B0 cap_cmim w=2.6u l=2.6u m=1
XCT TOP BT cap_cmim w=2.6u l=2.6u m=1
.ends cc_cap_array_4b_bare
