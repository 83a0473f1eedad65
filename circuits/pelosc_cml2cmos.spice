* pelosc CML-to-CMOS converter

.subckt pelosc_cml2cmos INP INN EN IBN CLK VDD VSS

* mirror the bias current
* The IBN pin doubles as the pair's gate bias at one tail Vgs plus 20 uA x 15.9 kohm, 0.46 V below VDD at ss.
* EN low opens the source switch, and the pin then rises to the bias output's compliance.
Xshift IBN BIAS VSS sky130_fd_pr__res_high_po_0p35 l=15
Xbias_decap IBN VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xdiode BIAS BIAS DIODE_SOURCE VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA/um, gm/ID 12.5, L=0.5 for matching
Xdiode_switch DIODE_SOURCE EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 uA/um, a few mV in triode

* copy it 1:15 into the tail
Xtail1 TAIL BIAS TAIL_SOURCE VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the diode
Xtail2 TAIL BIAS TAIL_SOURCE VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the diode
Xtail3 TAIL BIAS TAIL_SOURCE VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the diode
Xtail4 TAIL BIAS TAIL_SOURCE VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the diode
Xtail5 TAIL BIAS TAIL_SOURCE VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the diode
Xtail6 TAIL BIAS TAIL_SOURCE VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the diode
Xtail7 TAIL BIAS TAIL_SOURCE VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the diode
Xtail8 TAIL BIAS TAIL_SOURCE VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the diode
Xtail9 TAIL BIAS TAIL_SOURCE VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the diode
Xtail10 TAIL BIAS TAIL_SOURCE VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the diode
Xtail11 TAIL BIAS TAIL_SOURCE VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the diode
Xtail12 TAIL BIAS TAIL_SOURCE VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the diode
Xtail13 TAIL BIAS TAIL_SOURCE VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the diode
Xtail14 TAIL BIAS TAIL_SOURCE VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the diode
Xtail15 TAIL BIAS TAIL_SOURCE VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the diode
Xtail_switch TAIL_SOURCE EN VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ same density as the diode switch

* couple the tank lines, tau 8.7 ns
Xcouple_p INP GATE_P sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xcouple_n INN GATE_N sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xgate_bias_p GATE_P IBN VSS sky130_fd_pr__res_high_po_0p35 l=40
Xgate_bias_n GATE_N IBN VSS sky130_fd_pr__res_high_po_0p35 l=40

* steer the tail current
Xpair_p MIRROR GATE_P TAIL VSS sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 23 uA/um, gm/ID 10, ft 43 GHz, W set by offset and Miller
Xpair_n PAIR_OUT GATE_N TAIL VSS sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 23 uA/um, gm/ID 10, ft 43 GHz, W set by offset and Miller
Xmirror MIRROR MIRROR VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 4.6 uA/um, gm/ID 10.5, ft 8.5 GHz
Xmirror_out PAIR_OUT MIRROR VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 4.6 uA/um, gm/ID 10.5, ft 8.5 GHz

* Hold the mirror and the replica at VDD while EN is low, so that no diode node
* creeps up through its own subthreshold current.
Xmirror_off MIRROR EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, only holds the node
Xreplica_off REPLICA EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, only holds the node

* Tie the output to the mirror node to hold both drains at one voltage.
* Without it the short pfet's output conductance (gm/gds 8) skews the duty by up to 1.5%.
* The resistor also sets the swing that reaches the inverter. At 6.9 kohm the inverter input
* swung only 0.33 to 1.12 V at ss, 1.62 V, -40 C with low passives, where the output stage's
* slow rise cost 3.7 points of duty; 14.9 kohm gives 0.22 to 1.27 V there.
Xload PAIR_OUT MIRROR VSS sky130_fd_pr__res_high_po_0p35 l=14 $ about 14.9 kohm

* couple the output, tau 9.1 ns
Xcouple_out PAIR_OUT INVERTER_IN sky130_fd_pr__cap_mim_m3_1 w=14 l=14
Xinverter_bias INVERTER_IN REPLICA VSS sky130_fd_pr__res_high_po_0p35 l=20
Xhold_low INVERTER_IN EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls the gate high while EN is low

* drive the clock, three units
Xinverter_n1 CLK INVERTER_IN VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ unit, 6 mV threshold sigma, 1.2 x the first 2 um for the gate's load
Xinverter_p1 CLK INVERTER_IN VDD VDD sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ P/N 1.83 evens the edge delays with the clock gate on the output
Xinverter_n2 CLK INVERTER_IN VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ unit, 6 mV threshold sigma, 1.2 x the first 2 um for the gate's load
Xinverter_p2 CLK INVERTER_IN VDD VDD sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ P/N 1.83 evens the edge delays with the clock gate on the output
Xinverter_n3 CLK INVERTER_IN VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ unit, 6 mV threshold sigma, 1.2 x the first 2 um for the gate's load
Xinverter_p3 CLK INVERTER_IN VDD VDD sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ P/N 1.83 evens the edge delays with the clock gate on the output

* bias at the replica threshold, two units
* The gate bias comes from here because a driven inverter with a feedback resistor settles at duty x VDD.
Xreplica_n1 REPLICA REPLICA REPLICA_FOOT VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ inverter unit
Xreplica_p1 REPLICA REPLICA VDD VDD sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ inverter unit
Xreplica_n2 REPLICA REPLICA REPLICA_FOOT VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ inverter unit
Xreplica_p2 REPLICA REPLICA VDD VDD sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ inverter unit
Xreplica_foot REPLICA_FOOT EN VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 6 mV drop at ff, 3 mV shift
Xreplica_decap REPLICA VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends pelosc_cml2cmos
