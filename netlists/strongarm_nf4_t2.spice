* strongarm_nf4_t2: the comparator with 4 input fingers of 4 um / 0.5 um a side and a 2 um tail
.include strongarm_latch.spice

.subckt diff_pair_w4_l0p5_nf4 D1 G1 D2 G2 S VSS
XM1 D1 G1 S VSS sg13_lv_nmos w=16u l=0.5u ng=4 m=1
XM2 D2 G2 S VSS sg13_lv_nmos w=16u l=0.5u ng=4 m=1
.ends

.subckt strongarm_nf4_t2 INP INN CLK OUTP OUTN VDD VSS
Xpair P INP Q INN TAIL VSS diff_pair_w4_l0p5_nf4
XM0 TAIL CLK VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1
Xlatch P Q LP LN CLK OUTP OUTN VDD VSS strongarm_latch
.ends
