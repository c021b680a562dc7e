* cc_cap_array_8b_u4p5: 8-bit binary common-centroid cap_cmim array, 16 x 16 units of 4.5 um in a ring of 68 dummies

.subckt cc_cap_array_8b_u4p5 TOP B7 B6 B5 B4 B3 B2 B1 B0 BT VSS
XC7 TOP B7 cap_cmim w=4.5u l=4.5u m=128
XC6 TOP B6 cap_cmim w=4.5u l=4.5u m=64
XC5 TOP B5 cap_cmim w=4.5u l=4.5u m=32
XC4 TOP B4 cap_cmim w=4.5u l=4.5u m=16
XC3 TOP B3 cap_cmim w=4.5u l=4.5u m=8
XC2 TOP B2 cap_cmim w=4.5u l=4.5u m=4
XC1 TOP B1 cap_cmim w=4.5u l=4.5u m=2
XC0 TOP B0 cap_cmim w=4.5u l=4.5u m=1
XCT TOP BT cap_cmim w=4.5u l=4.5u m=1
XCD VSS VSS cap_cmim w=4.5u l=4.5u m=68
.ends cc_cap_array_8b_u4p5
