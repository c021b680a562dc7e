* strongarm_w2_l1_nf2: the comparator with 2 input fingers of 2 um / 1 um a side and the 1 um tail
.include strongarm_latch.spice

.subckt diff_pair_w2_l1_nf2 D1 G1 D2 G2 S VSS
XM1 D1 G1 S VSS sg13_lv_nmos w=4u l=1u ng=2 m=1
XM2 D2 G2 S VSS sg13_lv_nmos w=4u l=1u ng=2 m=1
.ends

.subckt strongarm_w2_l1_nf2 INP INN CLK OUTP OUTN VDD VSS
Xpair P INP Q INN TAIL VSS diff_pair_w2_l1_nf2
XM0 TAIL CLK VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
Xlatch P Q LP LN CLK OUTP OUTN VDD VSS strongarm_latch
.ends
