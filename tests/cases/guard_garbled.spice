* diff_pair with a garbled finger count

.subckt diff_pair D1 G1 D2 G2 S VSS
XM1 D1 G1 S VSS sg13_lv_nmos w=2u l=0.5u ng=2 m=1
XM2 D2 G2 S VSS sg13_lv_nmos w=2u l=0.5u ng=2x m=1
.ends diff_pair
