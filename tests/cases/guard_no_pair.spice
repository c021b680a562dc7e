* mirror: two sg13_lv_nmos and no diff_pair, so no device needs a guard ring

.subckt mirror IN OUT VSS
XM1 IN IN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=2 m=1
XM2 OUT IN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=2 m=1
.ends mirror
