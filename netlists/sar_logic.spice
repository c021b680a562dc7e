* sar_logic: one-hot SAR sequencer and code register in sg13g2_stdcell cells
* The head runs on the rising edge of CLK. SMPB, the end flag and the bit slices run on the falling
* edge, each group on its own gated clock: a NAND of CLK and the group's enable for falling-edge
* flops, an AND for rising-edge flops. Every enable changes only while its gate is closed.
* Kit cell pins in the order of sg13g2_stdcell.spice.

* Bit slice. TIN carries the token of the slice above (SMPB for the MSB slice), R passes it on.
* BIT is set when the token arrives and cleared at the next edge if the comparator found the DAC
* above VIN (OUTP high, OUTP_N low). Tokens are cleared while SMPT is high, codes while G1 is high.
* The code gate passes OUTP_N only while the slice holds the token, so the nine other slices do not
* switch with the comparator.
* D shows the code bit while EOC is high and is low otherwise.
.subckt sar_logic_slice TIN R BIT D OUTP_N CLK EOC SMPT_N G1_N VDD VSS
XR R GCLK TIN SMPT_N VDD VSS sg13g2_dfrbpq_1
XC BIT GCLK CD G1_N VDD VSS sg13g2_dfrbpq_1
XCD CD R OUTP_N TIN VDD VSS sg13g2_a21o_1
XCK GCLK TIN R CLK VDD VSS sg13g2_o21ai_1
XD D BIT EOC VDD VSS sg13g2_and2_1
.ends sar_logic_slice

.subckt sar_logic CLK START OUTP SMPT SMPB BIT9 BIT8 BIT7 BIT6 BIT5 BIT4 BIT3 BIT2 BIT1 BIT0 CLKC
+ D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 EOC VDD VSS
* START edge: S1 samples START on the rising edge, S2 follows half a cycle later
XS1 S1 CLK START TIEH VDD VSS sg13g2_dfrbpq_1
XS2 S2 GCLKG S1 TIEH VDD VSS sg13g2_dfrbpq_1
XREQ REQ S2 S1 VDD VSS sg13g2_nor2b_1

* sampling head, four cycles at least
XG0 G0 G0_N GCLKG REQ TIEH VDD VSS sg13g2_dfrbp_1
XG1 G1 G1_N GCLKG G0 TIEH VDD VSS sg13g2_dfrbp_1
XG2 G2 GCLKG G1 TIEH VDD VSS sg13g2_dfrbpq_1
XG3 G3 GCLKG G2 TIEH VDD VSS sg13g2_dfrbpq_1
XSX SX S1 S2 VDD VSS sg13g2_xor2_1
XGANY GANY G0 G1 G2 G3 VDD VSS sg13g2_or4_1
XENG ENG SX GANY VDD VSS sg13g2_or2_1
XCKG GCLKG CLK ENG VDD VSS sg13g2_nand2_1

* top-plate switch control, held while START stays high
XSMPT SMPT SMPT_N GCLKT SMPTD TIEH VDD VSS sg13g2_dfrbp_1
XSMPTD SMPTD SMPT S1 GANY VDD VSS sg13g2_a21o_1
XENT ENT SMPB GANY VDD VSS sg13g2_or2_1
XCKT GCLKT CLK ENT VDD VSS sg13g2_and2_1

* bottom-plate sampling control, half a cycle after SMPT
XSMPB SMPB GCLKB SMPT TIEH VDD VSS sg13g2_dfrbpq_1
XBX BX SMPT SMPB VDD VSS sg13g2_xor2_1
XCKB GCLKB CLK BX VDD VSS sg13g2_nand2_1

* end of conversion: DONE after the last decision, EOC half a cycle later
XDONE DONE GCLKD TIEH SMPT_N VDD VSS sg13g2_dfrbpq_1
XCKD GCLKD CLK R0 VDD VSS sg13g2_nand2_1
XEOC EOC GCLKE G0_N TIEH VDD VSS sg13g2_dfrbpq_1
XENE ENE DONE G0 VDD VSS sg13g2_or2_1
XCKE GCLKE CLK ENE VDD VSS sg13g2_and2_1

* comparator clock, high in the first half of each trial's second cycle; G0 holds it low in the
* first half of cycle 0, after DONE is cleared and before SMPB rises
XCONV CONV SMPB DONE G0 VDD VSS sg13g2_nor3_1
XCLKC CLKC CLK CONV VDD VSS sg13g2_and2_1
XTIE TIEH VDD VSS sg13g2_tiehi

* comparator decision, inverted once for the ten slices
XOUTN OUTP_N OUTP VDD VSS sg13g2_inv_1

* bit slices, MSB first
X9 SMPB R9 BIT9 D9 OUTP_N CLK EOC SMPT_N G1_N VDD VSS sar_logic_slice
X8 R9 R8 BIT8 D8 OUTP_N CLK EOC SMPT_N G1_N VDD VSS sar_logic_slice
X7 R8 R7 BIT7 D7 OUTP_N CLK EOC SMPT_N G1_N VDD VSS sar_logic_slice
X6 R7 R6 BIT6 D6 OUTP_N CLK EOC SMPT_N G1_N VDD VSS sar_logic_slice
X5 R6 R5 BIT5 D5 OUTP_N CLK EOC SMPT_N G1_N VDD VSS sar_logic_slice
X4 R5 R4 BIT4 D4 OUTP_N CLK EOC SMPT_N G1_N VDD VSS sar_logic_slice
X3 R4 R3 BIT3 D3 OUTP_N CLK EOC SMPT_N G1_N VDD VSS sar_logic_slice
X2 R3 R2 BIT2 D2 OUTP_N CLK EOC SMPT_N G1_N VDD VSS sar_logic_slice
X1 R2 R1 BIT1 D1 OUTP_N CLK EOC SMPT_N G1_N VDD VSS sar_logic_slice
X0 R1 R0 BIT0 D0 OUTP_N CLK EOC SMPT_N G1_N VDD VSS sar_logic_slice
.ends sar_logic
