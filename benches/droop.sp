* droop: top-plate drift over one conversion (10 cycles of 625 ns) at the largest residue of either sign

* The default reltol of 1e-3 leaves errors near 1 mV on nodes that settle slowly, larger than
* these figures, so the run is tightened.
.option reltol=1e-5 vntol=1e-8

Vvdd VDD 0 dc {vdd}
Vvss VSS 0 dc 0
Vclk CLKC 0 dc 0
* MSB trial set before the bottom plates leave VIN, as the SAR logic does. VIN at 2 % of VDD leaves
* the floating top plate near VDD and VIN at 98 % near VSS, where the off switches leak the most.
Vlow BITL 0 dc 0
Vmsb BIT9 0 dc {vdd}
Vvin VIN 0 PWL(0 {0.02*vdd} 9.2u {0.02*vdd} 9.202u {0.98*vdd})
Vsmpt SMPT 0 PWL(0 {vdd} 2.5u {vdd} 2.502u 0 9.2u 0 9.202u {vdd} 11.7u {vdd} 11.702u 0)
Vsmpb SMPB 0 PWL(0 {vdd} 2.8u {vdd} 2.802u 0 9.2u 0 9.202u {vdd} 12u {vdd} 12.002u 0)
Xdut VIN VCMT SMPT SMPB BIT9 BITL BITL BITL BITL BITL BITL BITL BITL BITL CLKC OUTP OUTN VDD VSS sar_core

* The 25 ns print step is also the largest time step. At ff_hot it gives the droop of a 10 ns step
* within 0.001 LSB in half the time.
.control
tran 25n 18.4u
meas tran high_start find v(xdut.top) at=2.9u
meas tran high_end find v(xdut.top) at=9.15u
meas tran low_start find v(xdut.top) at=12.1u
meas tran low_end find v(xdut.top) at=18.35u
meas tran supply find v(VDD) at=2.9u
let lsb = supply / 1024
let high = (high_end - high_start) / lsb
let low = (low_end - low_start) / lsb
let both = vector(2)
let both[0] = abs(high)
let both[1] = abs(low)
let worst = vecmax(both)
echo "droop_high_lsb = $&high"
echo "droop_low_lsb = $&low"
echo "droop_lsb = $&worst"
.endc
.end
