* cc_cap_array_6b_u3p0: 6-bit binary common-centroid cap_cmim array, 8 x 8 units of 3.0 um in a ring of 36 dummies

.subckt cc_cap_array_6b_u3p0 TOP B5 B4 B3 B2 B1 B0 BT VSS
XC5 TOP B5 cap_cmim w=3.0u l=3.0u m=32
XC4 TOP B4 cap_cmim w=3.0u l=3.0u m=16
XC3 TOP B3 cap_cmim w=3.0u l=3.0u m=8
XC2 TOP B2 cap_cmim w=3.0u l=3.0u m=4
XC1 TOP B1 cap_cmim w=3.0u l=3.0u m=2
XC0 TOP B0 cap_cmim w=3.0u l=3.0u m=1
XCT TOP BT cap_cmim w=3.0u l=3.0u m=1
XCD VSS VSS cap_cmim w=3.0u l=3.0u m=36
.ends cc_cap_array_6b_u3p0
