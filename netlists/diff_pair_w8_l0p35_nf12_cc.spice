* diff_pair_w8_l0p35_nf12_cc: NMOS differential pair, dummies shorted to VSS
.subckt diff_pair_w8_l0p35_nf12_cc D1 G1 D2 G2 S VSS
XM1 D1 G1 S VSS sg13_lv_nmos w=96u l=0.35u ng=12 m=1
XM2 D2 G2 S VSS sg13_lv_nmos w=96u l=0.35u ng=12 m=1
.ends
