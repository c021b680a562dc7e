* diff_pair: two sg13_lv_nmos of two fingers each, for the guard-ring check

.SUBCKT diff_pair D1 G1 D2 G2 S VSS w=2u l=0.5u ng=2
XM1 D1 G1 S VSS sg13_lv_nmos w=w l=l ng=ng m=1
XM2 D2 G2 S VSS sg13_lv_nmos
+ w=w l=l ng=ng m=1
.ENDS diff_pair
