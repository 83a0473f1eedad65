* pelosc TSPC divide-by-8

.subckt pelosc_div8 CLK EN DIV8 VDD VSS

* Local supply, off while EN is low
* Stopped TSPC stages leave dynamic nodes floating towards mid-rail, so the
* divider is switched off and its output held low instead. The header carries
* about 60 uA on average and the local MIM supplies the edges' peaks.
XENP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XHEADER VDDL ENB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XLOCALCAP VDDL VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XOUTOFF DIV8 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* divide CLK by two
* The first stage is twice the minimum width and toggles to 4 GHz at ss with 80 ps clock edges, against the 1.6 GHz it needs.
Xlatch_top1 LATCH_TOP1 HALF VDDL VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5 x the n side
Xlatch_clock1 LATCH1 CLK LATCH_TOP1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5 x the n side
Xlatch_bottom1 LATCH1 HALF VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 x minimum
Xprecharge1 DYNAMIC1 CLK VDDL VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharges within a half period
Xevaluate1 DYNAMIC1 LATCH1 EVALUATE_FOOT1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 x minimum
Xevaluate_clock1 EVALUATE_FOOT1 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 x minimum
Xoutput_top1 HALF DYNAMIC1 VDDL VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives the second stage clock
Xoutput_clock1 HALF CLK OUTPUT_FOOT1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 x minimum
Xoutput_bottom1 OUTPUT_FOOT1 DYNAMIC1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 x minimum

* divide by four
Xlatch_top2 LATCH_TOP2 QUARTER VDDL VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, stage runs at 600 MHz
Xlatch_clock2 LATCH2 HALF LATCH_TOP2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
Xlatch_bottom2 LATCH2 QUARTER VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xprecharge2 DYNAMIC2 HALF VDDL VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xevaluate2 DYNAMIC2 LATCH2 EVALUATE_FOOT2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xevaluate_clock2 EVALUATE_FOOT2 HALF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xoutput_top2 QUARTER DYNAMIC2 VDDL VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
Xoutput_clock2 QUARTER HALF OUTPUT_FOOT2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xoutput_bottom2 OUTPUT_FOOT2 DYNAMIC2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* divide by eight
Xlatch_top3 LATCH_TOP3 EIGHTH VDDL VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, stage runs at 300 MHz
Xlatch_clock3 LATCH3 QUARTER LATCH_TOP3 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
Xlatch_bottom3 LATCH3 EIGHTH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xprecharge3 DYNAMIC3 QUARTER VDDL VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xevaluate3 DYNAMIC3 LATCH3 EVALUATE_FOOT3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xevaluate_clock3 EVALUATE_FOOT3 QUARTER VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xoutput_top3 EIGHTH DYNAMIC3 VDDL VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
Xoutput_clock3 EIGHTH QUARTER OUTPUT_FOOT3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xoutput_bottom3 OUTPUT_FOOT3 DYNAMIC3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* buffer the dynamic output
Xbuffer_p DIV8 EIGHTH VDDL VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 60 ps rise into 5 fF at tt
Xbuffer_n DIV8 EIGHTH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 60 ps rise into 5 fF at tt

.ends pelosc_div8
