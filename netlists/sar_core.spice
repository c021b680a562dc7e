* sar_core: binary capacitor DAC with bottom-plate sampling, bank switches, VCM divider and buffer,
* hold capacitor and StrongARM comparator
* OUTP is high when the DAC voltage set by BIT9..BIT0 lies above the sampled VIN.
.include cc_cap_array_10b_exit.spice
.include bit_switches.spice
.include vcm_buffer.spice
.include vcm_servo.spice
.include strongarm.spice
.include rppd_ladder.spice

.subckt sar_core VIN VCMT SMPT SMPB BIT9 BIT8 BIT7 BIT6 BIT5 BIT4 BIT3 BIT2 BIT1 BIT0 CLKC OUTP OUTN VDD VSS
* DAC and bank switches
Xdac TOP B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 BT VSS cc_cap_array_10b_exit
Xsw VIN SMPB BIT9 BIT8 BIT7 BIT6 BIT5 BIT4 BIT3 BIT2 BIT1 BIT0 B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 BT VDD VSS
+ bit_switches
* VCM divider between the servo's end diodes, servo, buffer and sampling switches; taps N2 and N10 are unused
Xdiv LB NC2 VCMT NC10 LT VSS rppd_ladder
Xservo GN GP VCM VCMT LT LB VDD VSS vcm_servo
Xbuf TOP HOLD SMPT GN GP VCM VDD VSS vcm_buffer
* hold capacitor, as large as the top plate: two plates over the divider and one over the comparator
XCH1 HOLD VSS cap_cmim w=47.5u l=69.3u m=1
XCH2 HOLD VSS cap_cmim w=47.5u l=69.3u m=1
XCH3 HOLD VSS cap_cmim w=29.6u l=29.6u m=1
Xcmp TOP HOLD CLKC OUTP OUTN VDD VSS strongarm
.ends sar_core
