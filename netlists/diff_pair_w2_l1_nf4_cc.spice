* diff_pair_w2_l1_nf4_cc: NMOS differential pair, dummies shorted to VSS
.subckt diff_pair_w2_l1_nf4_cc D1 G1 D2 G2 S VSS
XM1 D1 G1 S VSS sg13_lv_nmos w=8u l=1u ng=4 m=1
XM2 D2 G2 S VSS sg13_lv_nmos w=8u l=1u ng=4 m=1
.ends
