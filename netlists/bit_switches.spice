* bit_switches: three-way bottom-plate switches of the DAC banks and their drivers
* A bank sits on VIN while SMPB is high, else on VDD for BITk high and on VSS for BITk low.
* Switch widths scale with the bank's unit count, so every bank settles with the same time constant.

.subckt bit_switches VIN SMPB BIT9 BIT8 BIT7 BIT6 BIT5 BIT4 BIT3 BIT2 BIT1 BIT0
+ B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 BT VDD VSS
* sampling control buffers
XN1 SBN SMPB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XP1 SBN SMPB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XN2 SB SBN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XP2 SB SBN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1

* B9: 512 units
XNV9 B9 SB VIN VSS sg13_lv_nmos w=76.8u l=0.13u ng=32 m=1
XPV9 B9 SBN VIN VDD sg13_lv_pmos w=153.6u l=0.13u ng=32 m=1
XNS9 B9 NG9 VSS VSS sg13_lv_nmos w=76.8u l=0.13u ng=32 m=1
XPS9 B9 PG9 VDD VDD sg13_lv_pmos w=153.6u l=0.13u ng=32 m=1
XNA9 PG9 BIT9 NX9 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XNB9 NX9 SBN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XPA9 PG9 BIT9 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XPB9 PG9 SBN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XPC9 PY9 BIT9 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XPD9 NG9 SB PY9 VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XNC9 NG9 BIT9 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XND9 NG9 SB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* B8: 256 units
XNV8 B8 SB VIN VSS sg13_lv_nmos w=38.4u l=0.13u ng=16 m=1
XPV8 B8 SBN VIN VDD sg13_lv_pmos w=76.8u l=0.13u ng=16 m=1
XNS8 B8 NG8 VSS VSS sg13_lv_nmos w=38.4u l=0.13u ng=16 m=1
XPS8 B8 PG8 VDD VDD sg13_lv_pmos w=76.8u l=0.13u ng=16 m=1
XNA8 PG8 BIT8 NX8 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XNB8 NX8 SBN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XPA8 PG8 BIT8 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XPB8 PG8 SBN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XPC8 PY8 BIT8 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XPD8 NG8 SB PY8 VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XNC8 NG8 BIT8 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XND8 NG8 SB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* B7: 128 units
XNV7 B7 SB VIN VSS sg13_lv_nmos w=19.2u l=0.13u ng=8 m=1
XPV7 B7 SBN VIN VDD sg13_lv_pmos w=38.4u l=0.13u ng=8 m=1
XNS7 B7 NG7 VSS VSS sg13_lv_nmos w=19.2u l=0.13u ng=8 m=1
XPS7 B7 PG7 VDD VDD sg13_lv_pmos w=38.4u l=0.13u ng=8 m=1
XNA7 PG7 BIT7 NX7 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XNB7 NX7 SBN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XPA7 PG7 BIT7 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XPB7 PG7 SBN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XPC7 PY7 BIT7 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XPD7 NG7 SB PY7 VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XNC7 NG7 BIT7 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XND7 NG7 SB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* B6: 64 units
XNV6 B6 SB VIN VSS sg13_lv_nmos w=9.6u l=0.13u ng=4 m=1
XPV6 B6 SBN VIN VDD sg13_lv_pmos w=19.2u l=0.13u ng=4 m=1
XNS6 B6 NG6 VSS VSS sg13_lv_nmos w=9.6u l=0.13u ng=4 m=1
XPS6 B6 PG6 VDD VDD sg13_lv_pmos w=19.2u l=0.13u ng=4 m=1
XNA6 PG6 BIT6 NX6 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XNB6 NX6 SBN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XPA6 PG6 BIT6 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XPB6 PG6 SBN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XPC6 PY6 BIT6 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XPD6 NG6 SB PY6 VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XNC6 NG6 BIT6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XND6 NG6 SB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* B5: 32 units
XNV5 B5 SB VIN VSS sg13_lv_nmos w=4.8u l=0.13u ng=2 m=1
XPV5 B5 SBN VIN VDD sg13_lv_pmos w=9.6u l=0.13u ng=2 m=1
XNS5 B5 NG5 VSS VSS sg13_lv_nmos w=4.8u l=0.13u ng=2 m=1
XPS5 B5 PG5 VDD VDD sg13_lv_pmos w=9.6u l=0.13u ng=2 m=1
XNA5 PG5 BIT5 NX5 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XNB5 NX5 SBN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XPA5 PG5 BIT5 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XPB5 PG5 SBN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XPC5 PY5 BIT5 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XPD5 NG5 SB PY5 VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XNC5 NG5 BIT5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XND5 NG5 SB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* B4: 16 units
XNV4 B4 SB VIN VSS sg13_lv_nmos w=2.4u l=0.13u ng=1 m=1
XPV4 B4 SBN VIN VDD sg13_lv_pmos w=4.8u l=0.13u ng=1 m=1
XNS4 B4 NG4 VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=1 m=1
XPS4 B4 PG4 VDD VDD sg13_lv_pmos w=4.8u l=0.13u ng=1 m=1
XNA4 PG4 BIT4 NX4 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XNB4 NX4 SBN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XPA4 PG4 BIT4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XPB4 PG4 SBN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XPC4 PY4 BIT4 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XPD4 NG4 SB PY4 VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XNC4 NG4 BIT4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XND4 NG4 SB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* B3: 8 units
XNV3 B3 SB VIN VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
XPV3 B3 SBN VIN VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1
XNS3 B3 NG3 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
XPS3 B3 PG3 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1
XNA3 PG3 BIT3 NX3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XNB3 NX3 SBN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XPA3 PG3 BIT3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XPB3 PG3 SBN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XPC3 PY3 BIT3 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XPD3 NG3 SB PY3 VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XNC3 NG3 BIT3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XND3 NG3 SB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* B2: 4 units
XNV2 B2 SB VIN VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XPV2 B2 SBN VIN VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XNS2 B2 NG2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XPS2 B2 PG2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XNA2 PG2 BIT2 NX2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XNB2 NX2 SBN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XPA2 PG2 BIT2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XPB2 PG2 SBN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XPC2 PY2 BIT2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XPD2 NG2 SB PY2 VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XNC2 NG2 BIT2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XND2 NG2 SB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* B1: 2 units
XNV1 B1 SB VIN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XPV1 B1 SBN VIN VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XNS1 B1 NG1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XPS1 B1 PG1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XNA1 PG1 BIT1 NX1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XNB1 NX1 SBN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XPA1 PG1 BIT1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XPB1 PG1 SBN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XPC1 PY1 BIT1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XPD1 NG1 SB PY1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XNC1 NG1 BIT1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XND1 NG1 SB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* B0: 1 units
XNV0 B0 SB VIN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XPV0 B0 SBN VIN VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XNS0 B0 NG0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XPS0 B0 PG0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XNA0 PG0 BIT0 NX0 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XNB0 NX0 SBN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XPA0 PG0 BIT0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XPB0 PG0 SBN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XPC0 PY0 BIT0 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XPD0 NG0 SB PY0 VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XNC0 NG0 BIT0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XND0 NG0 SB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* BT: 1 unit, on VSS whenever it is not sampling
XNVT BT SB VIN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XPVT BT SBN VIN VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XNST BT SBN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends bit_switches
