* pelosc tank capacitors

.subckt pelosc_tank_caps TANKP TANKN CT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS

* Fixed capacitor, 3.53 pF from each line to VSS (1.76 pF differential)
* It is placed from the lines to VSS, not across them, so that it also holds the
* tank common mode at 4f0, which the centre-tap capacitor cannot reach through
* the coil's 0.83 nH common-mode inductance.
XFIXEDP1 TANKP VSS sky130_fd_pr__cap_mim_m3_1 w=20.85 l=20.85
XFIXEDP2 TANKP VSS sky130_fd_pr__cap_mim_m3_1 w=20.85 l=20.85
XFIXEDP3 TANKP VSS sky130_fd_pr__cap_mim_m3_1 w=20.85 l=20.85
XFIXEDP4 TANKP VSS sky130_fd_pr__cap_mim_m3_1 w=20.85 l=20.85
XFIXEDN1 TANKN VSS sky130_fd_pr__cap_mim_m3_1 w=20.85 l=20.85
XFIXEDN2 TANKN VSS sky130_fd_pr__cap_mim_m3_1 w=20.85 l=20.85
XFIXEDN3 TANKN VSS sky130_fd_pr__cap_mim_m3_1 w=20.85 l=20.85
XFIXEDN4 TANKN VSS sky130_fd_pr__cap_mim_m3_1 w=20.85 l=20.85

* Trim bit 0
* 58 fF a side for a 24 fF differential step (0.5% of f0)
XCAPP0_1 TANKP SWP0 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCAPN0_1 TANKN SWN0 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
* 4 um fingers at L=0.15 keep the on-state unit Q above 170
XSWITCH0 SWP0 TRIM0 SWN0 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* The weak pull-ups hold the off-state nodes at VDD and stay far above the
* nodes' junction reactance to keep the Q. The pull-downs scale with the bit
* and bring the nodes to VSS within about 10 ns of a code change.
XPULLUPP0 SWP0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPULLDNP0 SWP0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPULLUPN0 SWN0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPULLDNN0 SWN0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Trim bit 1
XCAPP1_1 TANKP SWP1 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCAPP1_2 TANKP SWP1 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCAPN1_1 TANKN SWN1 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCAPN1_2 TANKN SWN1 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XSWITCH1 SWP1 TRIM1 SWN1 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XPULLUPP1 SWP1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPULLDNP1 SWP1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPULLUPN1 SWN1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPULLDNN1 SWN1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Trim bit 2
XCAPP2_1 TANKP SWP2 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCAPP2_2 TANKP SWP2 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCAPP2_3 TANKP SWP2 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCAPP2_4 TANKP SWP2 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCAPN2_1 TANKN SWN2 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCAPN2_2 TANKN SWN2 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCAPN2_3 TANKN SWN2 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCAPN2_4 TANKN SWN2 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XSWITCH2 SWP2 TRIM2 SWN2 VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XPULLUPP2 SWP2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPULLDNP2 SWP2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=1 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPULLUPN2 SWN2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPULLDNN2 SWN2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=1 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* Trim bit 3
XCAPP3_1 TANKP SWP3 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCAPP3_2 TANKP SWP3 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCAPP3_3 TANKP SWP3 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCAPP3_4 TANKP SWP3 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCAPP3_5 TANKP SWP3 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCAPP3_6 TANKP SWP3 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCAPP3_7 TANKP SWP3 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCAPP3_8 TANKP SWP3 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCAPN3_1 TANKN SWN3 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCAPN3_2 TANKN SWN3 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCAPN3_3 TANKN SWN3 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCAPN3_4 TANKN SWN3 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCAPN3_5 TANKN SWN3 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCAPN3_6 TANKN SWN3 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCAPN3_7 TANKN SWN3 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCAPN3_8 TANKN SWN3 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XSWITCH3 SWP3 TRIM3 SWN3 VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
XPULLUPP3 SWP3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPULLDNP3 SWP3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=1 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XPULLUPN3 SWN3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPULLDNN3 SWN3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=1 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* Trim bit 4
XCAPP4_1 TANKP SWP4 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCAPP4_2 TANKP SWP4 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCAPP4_3 TANKP SWP4 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCAPP4_4 TANKP SWP4 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCAPP4_5 TANKP SWP4 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCAPP4_6 TANKP SWP4 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCAPP4_7 TANKP SWP4 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCAPP4_8 TANKP SWP4 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCAPP4_9 TANKP SWP4 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCAPP4_10 TANKP SWP4 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCAPP4_11 TANKP SWP4 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCAPP4_12 TANKP SWP4 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCAPP4_13 TANKP SWP4 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCAPP4_14 TANKP SWP4 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCAPP4_15 TANKP SWP4 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCAPP4_16 TANKP SWP4 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCAPN4_1 TANKN SWN4 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCAPN4_2 TANKN SWN4 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCAPN4_3 TANKN SWN4 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCAPN4_4 TANKN SWN4 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCAPN4_5 TANKN SWN4 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCAPN4_6 TANKN SWN4 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCAPN4_7 TANKN SWN4 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCAPN4_8 TANKN SWN4 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCAPN4_9 TANKN SWN4 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCAPN4_10 TANKN SWN4 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCAPN4_11 TANKN SWN4 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCAPN4_12 TANKN SWN4 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCAPN4_13 TANKN SWN4 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCAPN4_14 TANKN SWN4 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCAPN4_15 TANKN SWN4 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCAPN4_16 TANKN SWN4 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XSWITCH4 SWP4 TRIM4 SWN4 VSS sky130_fd_pr__nfet_01v8 w=128 l=0.15 nf=32 ad=18.56 as=19.72 pd=137.3 ps=145.9
XPULLUPP4 SWP4 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPULLDNP4 SWP4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=6.72 l=1 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02
XPULLUPN4 SWN4 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPULLDNN4 SWN4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=6.72 l=1 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02

* Centre-tap decoupling, 7.6 pF
* Series resonant with the coil's common-mode inductance near 2f0 at code 16
XDECAP1 CT VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XDECAP2 CT VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XDECAP3 CT VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XDECAP4 CT VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XDECAP5 CT VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XDECAP6 CT VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25

.ends pelosc_tank_caps
