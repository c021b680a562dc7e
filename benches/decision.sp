* decision: time to resolve half an LSB of either sign at the 1.6 MHz clock

.param half_lsb = {vdd/2048}
.param period = 625n
Vdd VDD 0 {vdd}
* -0.5, +0.5, -0.5 LSB in three cycles, each changed while the clock is low
Vinp INP 0 pwl(0 {vdd/2 - half_lsb/2} {period} {vdd/2 - half_lsb/2} {period + 1n} {vdd/2 + half_lsb/2}
+ {2*period} {vdd/2 + half_lsb/2} {2*period + 1n} {vdd/2 - half_lsb/2})
Vinn INN 0 pwl(0 {vdd/2 + half_lsb/2} {period} {vdd/2 + half_lsb/2} {period + 1n} {vdd/2 - half_lsb/2}
+ {2*period} {vdd/2 - half_lsb/2} {2*period + 1n} {vdd/2 + half_lsb/2})
Vclk CLK 0 pulse(0 {vdd} {period/2} 1n 1n {period/2 - 2n} {period})
Xdut INP INN CLK OUTP OUTN VDD 0 strongarm

.control
set noaskquit
tran 0.1n 1.9u
let mid = v(vdd)[0] / 2
meas tran t_clock2 when v(clk)=$&mid rise=2
meas tran t_clock3 when v(clk)=$&mid rise=3
meas tran t_outp when v(outp)=$&mid rise=1 from=$&t_clock2
meas tran t_outn when v(outn)=$&mid rise=1 from=$&t_clock3
meas tran outp1 find v(outp) at=0.93u
meas tran outp2 find v(outp) at=1.55u
meas tran outp3 find v(outp) at=1.85u
let rise_ns = (t_outp - t_clock2) * 1e9
let fall_ns = (t_outn - t_clock3) * 1e9
let decision_ns = max(rise_ns, fall_ns)
let decision_errors = (outp1 gt mid) + (outp2 lt mid) + (outp3 gt mid)
let start = t_clock2 - 312.5n
let stop = t_clock2 + 312.5n
meas tran charge integ i(vdd) from=$&start to=$&stop
let charge_fc = -charge * 1e15
print rise_ns fall_ns decision_ns decision_errors charge_fc
.endc
