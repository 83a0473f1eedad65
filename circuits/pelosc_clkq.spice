* pelosc clock qualification

* static latch, open while NGATE is high
.subckt pelosc_clkq_latch IN STORE OUT NGATE PGATE VDD VSS
XPASS_N IN NGATE STORE VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 x minimum, writes STORE within 50 ps at ss
XPASS_P IN PGATE STORE VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2 x the n side
XDRIVE_P OUT STORE VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2 x the n side
XDRIVE_N OUT STORE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 x minimum, about 10 fF of pass gates and drivers
XKEEP_P KEEP_PSTACK OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, 2 x the n side
XKEEP_PCLOCK STORE NGATE KEEP_PSTACK VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, 2 x the n side
XKEEP_NCLOCK STORE PGATE KEEP_NSTACK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XKEEP_N KEEP_NSTACK OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
.ends pelosc_clkq_latch

.subckt pelosc_clkq CONV EN CLK CLK_OK CONV_EN GATEB VDD VSS

* invert the enable
XENB_P ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, 2 x the n side
XENB_N ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives the delay line only

* delay the clear of VALID
* VALID is cleared about 7 ns after EN falls, well after the two converter cycles that the
* gate takes to close by itself, so the clear never cuts a pulse. It holds the latch at
* power-up, when the converter is off and the latch is closed.
XLATE_R ENB VALID_CLEAR VSS sky130_fd_pr__res_high_po_0p35 l=60 $ about 61 kohm, tau 12 ns with the 0.2 pF MIM at tt
XLATE_C VALID_CLEAR VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* keep the converter on until the gate has closed
* A converter switched off with EN would cut the last CLK pulse short. The resistor alone
* switches it on and off, because the gate is closed then and its edges reach no output.
* The delayed clear releases the hold about 13 ns after EN falls, so that with EN low the
* converter is off and its output low whatever state the latches power up in.
XCONVEN_R EN CONV_EN VSS sky130_fd_pr__res_high_po_0p35 l=20 $ about 21 kohm, tau 2 ns on about 100 fF of switch gates
XCONVEN_PGATE CONVEN_STACK GATEB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair, holds the switches on against the resistor, 0.1 V drop at ss
XCONVEN_PCLEAR CONV_EN VALID_CLEAR CONVEN_STACK VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair, holds the switches on against the resistor, 0.1 V drop at ss

* square the converter output with hysteresis
* The feedback puts the thresholds near 62% and 36% of VDD, so the converter's mid-rail stay
* and its runts give no count step.
XSCHMITT_RIN CONV SCHMITT_IN VSS sky130_fd_pr__res_high_po_0p35 l=19 $ about 20 kohm, 0.3 x the feedback resistor
XSCHMITT_RFB SQUARE SCHMITT_IN VSS sky130_fd_pr__res_high_po_0p35 l=63 $ about 64 kohm
XSQUAREB_P SQUAREB SCHMITT_IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, 2 x the n side
XSQUAREB_N SQUAREB SCHMITT_IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XSQUARE_P SQUARE SQUAREB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, 2 x the n side
XSQUARE_N SQUARE SQUAREB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* count converter cycles as charge steps
* Each cycle shares the count node's 0.18 pF with 8 fF emptied to VSS, so the node falls
* past the DONE inverter's threshold after 13 cycles at tt and ff and 16 at ss. The first
* step may still come from the mid-rail stay. The p devices leak far more than the n devices at ff and 85 C, and
* the clear is the widest of them, so a count at rest creeps back towards VDD and never
* towards a false DONE.
XPUMP_EMPTY PUMP SQUAREB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 x minimum, empties 8 fF within a quarter period at ss
XPUMP_C PUMP VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XPUMP_MOVE_N COUNT SQUARE PUMP VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold, shares near mid-rail within a quarter period at ss
XPUMP_MOVE_P COUNT SQUAREB PUMP VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2 x the n side, under half the clear's leakage
XCOUNT_C COUNT VSS sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCOUNT_CLEAR COUNT EN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.4 x the sharing p device, refills the count within 5 ns
XDONE_P DONE COUNT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, 2 x the n side
XDONE_N DONE COUNT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* ask for the gate while EN is high, once the count is done or the gate is open
* The open gate keeps the request, so the count's own level no longer matters.
XREQUEST_PEN REQUESTB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2 x the n side
XREQUEST_PDONE REQUEST_PSTACK DONE VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stacked pair, 2 x the n side each
XREQUEST_PGATE REQUESTB GATE REQUEST_PSTACK VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stacked pair, 2 x the n side each
XREQUEST_NEN REQUESTB EN REQUEST_NSTACK VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair, as strong as one minimum device
XREQUEST_NDONE REQUEST_NSTACK DONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair, as strong as one minimum device
XREQUEST_NGATE REQUEST_NSTACK GATE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair, as strong as one minimum device

* buffer the converter output for the latch clocks
* Each latch opens on the later of its two clock phases, so that no two latches in a row
* are open together at an edge.
XCONVB_P CONVB CONV VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2 x the n side
XCONVB_N CONVB CONV VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 x minimum, about 8 fF of pass gates and CONVD
XCONVD_P CONVD CONVB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2 x the n side
XCONVD_N CONVD CONVB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 x minimum, two pass gates

* retime the request on the converter's rising edge
* VALID changes just after a rising edge and is steady well before the gate latch opens.
XSAMPLE REQUESTB FIRSTB FIRST CONVB CONVD VDD VSS pelosc_clkq_latch
XRETIME FIRST VALID VALIDB CONVD CONVB VDD VSS pelosc_clkq_latch
XVALID_CLEAR VALID VALID_CLEAR VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 x minimum, beats the latch's stacked p feedback

* pass VALIDB to the gate drivers while the converter output is low
* The resistor from GATEB holds SLAVE while the converter output is high.
XSLAVE_N VALIDB CONVB SLAVE VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 x minimum
XSLAVE_P VALIDB CONV SLAVE VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2 x the n side
XSLAVE_KEEP GATEB SLAVE VSS sky130_fd_pr__res_high_po_0p35 l=94 $ about 95 kohm, 20 x the pass gate

* drive the pass gates
XGATE_P GATE SLAVE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 30 fF of pass gate and GATEB driver in 80 ps at ss
XGATE_N GATE SLAVE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 30 fF of pass gate and GATEB driver in 80 ps at ss
XGATEB_P GATEB GATE VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 60 fF of pass, hold and divider gates in 80 ps at ss
XGATEB_N GATEB GATE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 60 fF of pass, hold and divider gates in 80 ps at ss

* pass both clock edges through one transmission gate
* Low-threshold devices on both sides, because at ss the regular pair leaves a dead band near
* mid-rail where neither side conducts and the rising edge stalls for about 50 ps.
XPASS_N CLK GATE CONV VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sized with the p side for equal rise and fall delays at tt and ss
XPASS_P CLK GATEB CONV VDD sky130_fd_pr__pfet_01v8_lvt w=13.2 l=0.35 ad=3.828 as=3.828 pd=26.98 ps=26.98 $ shortest low-threshold p device, 3.3 x the n side
XHOLD CLK GATEB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the clock-tree input low while the gate is closed

* raise CLK_OK with the first CLK edge after the gate opens
* OKB is pulled low by every CLK high phase while the gate is open, and held high while it
* is closed, so it needs no keeper.
XOK_SET OKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the only load it adds to CLK
XOK_CLEAR OKB GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, 2 x the n side
XOK_P CLK_OK OKB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the pin
XOK_N CLK_OK OKB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the pin

.ends pelosc_clkq
