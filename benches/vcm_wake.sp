* vcm_wake: first sampling edge after a VDD ramp from 0 V from which the top plate stays within 20 mV of VDD/2

* Every node starts at 0 V (uic). The 20 mV threshold is far above the default tolerance's error on the
* top plate, so reltol is 1e-4 rather than the 1e-5 of vcm_settling.
.option reltol=1e-4 vntol=1e-7

Vvdd VDD 0 PWL(0 0 1u {vdd})
Vvss VSS 0 dc 0
Vclk CLKC 0 dc 0
* Every 10 us the top plate sits on VCM for 2.5 us and the bottom plates on VIN 0.3 us longer. VIN and the
* banks swap between 0 and VDD, so each window takes a full-scale step.
Vsmpt SMPT 0 PULSE(0 {vdd} 2u 2n 2n 2.5u 10u)
Vsmpb SMPB 0 PULSE(0 {vdd} 2u 2n 2n 2.8u 10u)
Vvin VIN 0 PULSE(0 {vdd} 2u 2n 2n 5u 10u)
Vbits BITS 0 PULSE({vdd} 0 2u 2n 2n 5u 10u)
Xdut VIN VCMT SMPT SMPB BITS BITS BITS BITS BITS BITS BITS BITS BITS BITS CLKC OUTP OUTN VDD VSS sar_core

.control
tran 20n 122u uic
meas tran supply find v(VDD) at=120u
let half = supply / 2
let wake = 4.5e-6
let edge = 4.5e-6
let worst = 0
while edge < 120e-6
  meas tran top find v(xdut.top) at=$&edge
  let err = abs(top - half)
  if err > 0.02
    let wake = edge + 10e-6
  end
  if err > worst
    let worst = err
  end
  let edge = edge + 10e-6
end
let wake_us = wake * 1e6
let worst_error_mv = worst * 1000
echo "worst_error_mv = $&worst_error_mv"
echo "wake_us = $&wake_us"
.endc
.end
