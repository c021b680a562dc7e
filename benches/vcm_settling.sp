* vcm_settling: top-plate error from VDD/2 and from the hold capacitor at the sampling edge after full-scale input steps

* The default reltol of 1e-3 leaves errors near 1 mV on nodes that settle slowly, larger than
* these figures, so the run is tightened.
.option reltol=1e-5 vntol=1e-8

Vvdd VDD 0 dc {vdd}
Vvss VSS 0 dc 0
Vclk CLKC 0 dc 0
* Each case holds the top plate on VCM with the banks on the old code, then puts every bank on VIN
* for the 2.5 us window. Up: banks from VSS to VIN = VDD. Down: banks from VDD to VIN = 0.
Vvin VIN 0 PWL(0 {vdd} 5u {vdd} 5.002u 0)
Vsmpt SMPT 0 PWL(0 {vdd} 4.5u {vdd} 4.502u 0 6u 0 6.002u {vdd})
Vsmpb SMPB 0 PWL(0 0 2u 0 2.002u {vdd} 4.8u {vdd} 4.802u 0 8u 0 8.002u {vdd})
Vbits BITS 0 PWL(0 0 5u 0 5.002u {vdd})
Xdut VIN VCMT SMPT SMPB BITS BITS BITS BITS BITS BITS BITS BITS BITS BITS CLKC OUTP OUTN VDD VSS sar_core

* The 10 ns print step is also the largest time step. At tt and ss_cold it gives the top-plate error
* of a 2 ns step within 0.02 mV in 37 % (ss_cold) to 58 % (tt) of the time.
.control
tran 10n 10.5u
meas tran top_up find v(xdut.top) at=4.5u
meas tran top_down find v(xdut.top) at=10.5u
meas tran vdd_up find v(VDD) at=4.5u
meas tran hold_up find v(xdut.hold) at=4.5u
meas tran hold_down find v(xdut.hold) at=10.5u
let error_up = 1000 * (top_up - vdd_up / 2)
let error_down = 1000 * (top_down - vdd_up / 2)
let both = vector(2)
let both[0] = abs(error_up)
let both[1] = abs(error_down)
let worst = vecmax(both)
echo "top_error_up_mv = $&error_up"
echo "top_error_down_mv = $&error_down"
echo "top_error_mv = $&worst"
let split_up = 1000 * (top_up - hold_up)
let split_down = 1000 * (top_down - hold_down)
let splits = vector(2)
let splits[0] = abs(split_up)
let splits[1] = abs(split_down)
let split = vecmax(splits)
echo "top_hold_up_mv = $&split_up"
echo "top_hold_down_mv = $&split_down"
echo "top_hold_mv = $&split"
.endc
.end
