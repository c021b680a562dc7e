* diff_pair_w1p29_l0p13_nf2: NMOS differential pair, dummies shorted to VSS
.subckt diff_pair_w1p29_l0p13_nf2 D1 G1 D2 G2 S VSS
XM1 D1 G1 S VSS sg13_lv_nmos w=2.58u l=0.13u ng=2 m=1
XM2 D2 G2 S VSS sg13_lv_nmos w=2.58u l=0.13u ng=2 m=1
.ends
