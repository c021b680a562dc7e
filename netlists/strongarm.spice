* strongarm: StrongARM latch with an NMOS input pair, output inverters and a NOR SR latch
* OUTP is high after a decision with INP above INN
.include diff_pair.spice
.include strongarm_latch.spice

.subckt strongarm INP INN CLK OUTP OUTN VDD VSS
* input pair and tail
Xpair P INP Q INN TAIL VSS diff_pair
XM0 TAIL CLK VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
Xlatch P Q LP LN CLK OUTP OUTN VDD VSS strongarm_latch
.ends
