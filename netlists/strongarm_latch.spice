* strongarm_latch: regeneration, reset, output inverters and NOR SR latch of the comparators
.subckt strongarm_latch P Q LP LN CLK OUTP OUTN VDD VSS
* cross-coupled latch
XM3 LN LP P VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM4 LP LN Q VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM5 LN LP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM6 LP LN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1

* reset switches
XM7 P CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM8 Q CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM9 LN CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM10 LP CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* output inverters keep the latch state off the regeneration nodes
XM11 S LN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM12 S LN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM13 R LP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM14 R LP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* NOR SR latch
XM15 N1 R VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM16 OUTP OUTN N1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM17 OUTP R VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM18 OUTP OUTN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM19 N2 S VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM20 OUTN OUTP N2 VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM21 OUTN S VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM22 OUTN OUTP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
