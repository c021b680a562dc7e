* diff_pair: NMOS differential pair, dummies shorted to VSS
.subckt diff_pair D1 G1 D2 G2 S VSS
XM1 D1 G1 S VSS sg13_lv_nmos w=32u l=0.5u ng=8 m=1
XM2 D2 G2 S VSS sg13_lv_nmos w=32u l=0.5u ng=8 m=1
.ends
