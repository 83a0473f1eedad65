* pelosc TSPC divide-by-8

.subckt pelosc_div8 CLK DIV8 VDD VSS

* divide CLK by two
* The first stage is twice the minimum width and toggles to 4 GHz at ss with 80 ps clock edges, against the 1.6 GHz it needs.
Xlatch_top1 LATCH_TOP1 HALF VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5 x the n side
Xlatch_clock1 LATCH1 CLK LATCH_TOP1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5 x the n side
Xlatch_bottom1 LATCH1 HALF VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 x minimum
Xprecharge1 DYNAMIC1 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharges within a half period
Xevaluate1 DYNAMIC1 LATCH1 EVALUATE_FOOT1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 x minimum
Xevaluate_clock1 EVALUATE_FOOT1 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 x minimum
Xoutput_top1 HALF DYNAMIC1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives the second stage clock
Xoutput_clock1 HALF CLK OUTPUT_FOOT1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 x minimum
Xoutput_bottom1 OUTPUT_FOOT1 DYNAMIC1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 x minimum

* divide by four
Xlatch_top2 LATCH_TOP2 QUARTER VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, stage runs at 600 MHz
Xlatch_clock2 LATCH2 HALF LATCH_TOP2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
Xlatch_bottom2 LATCH2 QUARTER VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xprecharge2 DYNAMIC2 HALF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xevaluate2 DYNAMIC2 LATCH2 EVALUATE_FOOT2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xevaluate_clock2 EVALUATE_FOOT2 HALF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xoutput_top2 QUARTER DYNAMIC2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
Xoutput_clock2 QUARTER HALF OUTPUT_FOOT2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xoutput_bottom2 OUTPUT_FOOT2 DYNAMIC2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* divide by eight
Xlatch_top3 LATCH_TOP3 EIGHTH VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, stage runs at 300 MHz
Xlatch_clock3 LATCH3 QUARTER LATCH_TOP3 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
Xlatch_bottom3 LATCH3 EIGHTH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xprecharge3 DYNAMIC3 QUARTER VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xevaluate3 DYNAMIC3 LATCH3 EVALUATE_FOOT3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xevaluate_clock3 EVALUATE_FOOT3 QUARTER VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xoutput_top3 EIGHTH DYNAMIC3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
Xoutput_clock3 EIGHTH QUARTER OUTPUT_FOOT3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xoutput_bottom3 OUTPUT_FOOT3 DYNAMIC3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* buffer the dynamic output
Xbuffer_p DIV8 EIGHTH VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 60 ps rise into 5 fF at tt
Xbuffer_n DIV8 EIGHTH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 60 ps rise into 5 fF at tt

.ends pelosc_div8
