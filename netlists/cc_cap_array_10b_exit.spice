* cc_cap_array_10b_exit: the 10-bit array with the two middle dummies of the top row left out for the TOP strap

.subckt cc_cap_array_10b_exit TOP B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 BT VSS
XC9 TOP B9 cap_cmim w=2.6u l=2.6u m=512
XC8 TOP B8 cap_cmim w=2.6u l=2.6u m=256
XC7 TOP B7 cap_cmim w=2.6u l=2.6u m=128
XC6 TOP B6 cap_cmim w=2.6u l=2.6u m=64
XC5 TOP B5 cap_cmim w=2.6u l=2.6u m=32
XC4 TOP B4 cap_cmim w=2.6u l=2.6u m=16
XC3 TOP B3 cap_cmim w=2.6u l=2.6u m=8
XC2 TOP B2 cap_cmim w=2.6u l=2.6u m=4
XC1 TOP B1 cap_cmim w=2.6u l=2.6u m=2
XC0 TOP B0 cap_cmim w=2.6u l=2.6u m=1
XCT TOP BT cap_cmim w=2.6u l=2.6u m=1
XCD VSS VSS cap_cmim w=2.6u l=2.6u m=130
.ends cc_cap_array_10b_exit
