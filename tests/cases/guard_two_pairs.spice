* two_pairs: a pair of 1 um fingers and a pair of 2 um fingers, both 0.5 um long

.subckt diff_pair D1 G1 D2 G2 S VSS w=2u l=0.5u ng=2
XM1 D1 G1 S VSS sg13_lv_nmos w=w l=l ng=ng m=1
XM2 D2 G2 S VSS sg13_lv_nmos w=w l=l ng=ng m=1
.ends diff_pair

.subckt two_pairs A1 B1 A2 B2 C1 C2 S VSS
Xwide A1 B1 A2 B2 S VSS diff_pair w=4u
Xnarrow C1 B1 C2 B2 S VSS diff_pair
XMtail S B1 VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2 m=1
.ends two_pairs
