* diff_pair: two sg13_lv_pmos of two fingers each, for the guard-ring check

.subckt diff_pair D1 G1 D2 G2 S VDD
XM1 D1 G1 S VDD sg13_lv_pmos w=2u l=0.5u ng=2 m=1
XM2 D2 G2 S VDD sg13_lv_pmos w=2u l=0.5u ng=2 m=1
.ends diff_pair
