* noise: input-referred comparator noise at the integration-phase operating point, referred to the ADC input

* TIMED COPY
* One clock edge with both inputs at VDD/2 gives the integration time.
Vdd VDD 0 {vdd}
Vinp INP 0 {vdd/2}
Vinn INN 0 {vdd/2}
Vclk CLK 0 pulse(0 {vdd} 2n 50p 50p 20n 40n)
Xtimed INP INN CLK OUTP OUTN VDD 0 strongarm

* HELD COPY
* Clock high, P and Q held by sources whose currents the H elements turn into the output voltage.
Vinp2 INP2 0 dc {vdd/2} ac 1
Vinn2 INN2 0 dc {vdd/2}
Vclk2 CLK2 0 dc {vdd}
Xheld INP2 INN2 CLK2 OUTP2 OUTN2 VDD 0 strongarm
Vholdp HOLDP 0 dc {vdd}
Vholdq HOLDQ 0 dc {vdd}
Vsensep xheld.p HOLDP dc 0
Vsenseq xheld.q HOLDQ dc 0
Hp NP 0 Vsensep 1
Hq NQ 0 Vsenseq 1

.control
set noaskquit
tran 5p 6n
let supply = v(vdd)[0]
let ready = supply - 0.05
let mid = supply / 2
meas tran t_clock when v(clk)=$&mid rise=1
let latch = (v(xtimed.lp) + v(xtimed.ln)) / 2
meas tran t_end when latch=$&ready fall=1
meas tran v_hold avg v(xtimed.p) from=$&t_clock to=$&t_end
let t_int = t_end - t_clock
let band = 1 / (2 * t_int)
let t_int_ps = t_int * 1e12
let v_hold_v = v_hold
let lsb = supply / 1024
set band = "$&band"
set held = "$&v_hold"
set lsb_value = "$&lsb"
print t_int_ps v_hold_v
alter vholdp dc = $held
alter vholdq dc = $held
noise v(np, nq) vinp2 dec 20 100k $band
setplot noise2
let sigma_uv = inoise_total * 1e6
let noise_lsb = inoise_total / 0.9 / $lsb_value
print sigma_uv noise_lsb
.endc
