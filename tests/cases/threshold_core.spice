* sar_core, a small extract in the form that Magic writes, for the threshold bench's tests
.subckt sar_core VIN VCMT SMPT SMPB BIT9 BIT8 CLKC OUTP OUTN VDD VSS
X0 top b9 cap_cmim l=2.6u w=2.6u
X1 top b9 cap_cmim l=2.6u w=2.6u
X2 top b8 cap_cmim l=2.6u w=2.6u
X3 VSS VSS cap_cmim l=2.6u w=2.6u
X4 hold VSS cap_cmim l=10u w=20u
X5 top xbuf_st vcm VSS sg13_lv_nmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=0.13u pre_layout=0
X6 top xbuf_stn vcm VDD sg13_lv_pmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.5u pre_layout=0
X7 vcm xbuf_st hold VSS sg13_lv_nmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=0.13u pre_layout=0
X8 hold xbuf_stn vcm VDD sg13_lv_pmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.5u pre_layout=0
X9 xcmp_p top xcmp_tail VSS sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.5u pre_layout=0
X10 xcmp_q hold xcmp_tail VSS sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.5u pre_layout=0
X11 b9 xsw_ng9 VSS VSS sg13_lv_nmos ad=0.456p pd=2.78u as=0.456p ps=2.78u w=2.4u l=0.13u pre_layout=0
Cw0 VSS top 1e-15
Cw1 b9 top 2e-15
Cw2 hold top 5e-16
Cw3 hold xcmp_q 1.0e-15
Cw4 CLKC hold 1e-16
Cw5 gn hold 1e-16
Cw6 b9 VSS 3e-15
.ends
