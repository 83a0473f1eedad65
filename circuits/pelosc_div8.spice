* pelosc TSPC divide-by-8

* divide-by-two stage after the first
* HOLD clears the dynamic node while the stage's clock is high, which drives every node and
* sets Q high.
.subckt pelosc_div8_stage CLOCK Q HOLD VDD VSS
XLATCH_TOP LATCH_TOP Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, stage runs at 600 MHz
XLATCH_CLOCK LATCH CLOCK LATCH_TOP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XLATCH_BOTTOM LATCH Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XPRECHARGE DYNAMIC CLOCK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XEVALUATE DYNAMIC LATCH EVALUATE_FOOT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XEVALUATE_CLOCK EVALUATE_FOOT CLOCK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XOUTPUT_TOP Q DYNAMIC VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XOUTPUT_CLOCK Q CLOCK OUTPUT_FOOT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XOUTPUT_BOTTOM OUTPUT_FOOT DYNAMIC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XCLEAR DYNAMIC HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the precharge device is off while it acts
.ends pelosc_div8_stage

.subckt pelosc_div8 CLK HOLD DIV8 VDD VSS

* release the first stage after the others
* HOLD follows the clock gate, so it changes only in a low phase of CLK. The first stage
* is held by the inverted copy, one gate later, so that at a hold the later stages are
* already cleared when HALF is pulled high and gives them a clock edge.
XRUN_P RUN HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, 2 x the n side
XRUN_N RUN HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* divide CLK by two
* The first stage is twice the minimum width and toggles to 4 GHz at ss with 80 ps clock edges, against the 1.6 GHz it needs.
XLATCH_TOP1 LATCH_TOP1 HALF VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5 x the n side
XLATCH_CLOCK1 LATCH1 CLK LATCH_TOP1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5 x the n side
XLATCH_BOTTOM1 LATCH1 HALF VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 x minimum
XPRECHARGE1 DYNAMIC1 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharges within a half period
XEVALUATE1 DYNAMIC1 LATCH1 EVALUATE_FOOT1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 x minimum
XEVALUATE_CLOCK1 EVALUATE_FOOT1 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 x minimum
XOUTPUT_TOP1 HALF DYNAMIC1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives the second stage clock
XOUTPUT_CLOCK1 HALF CLK OUTPUT_FOOT1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 x minimum
XOUTPUT_BOTTOM1 OUTPUT_FOOT1 DYNAMIC1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 x minimum
XHALF_SET HALF RUN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, CLK is low while it acts

* divide by four and by eight
XSTAGE2 HALF QUARTER HOLD VDD VSS pelosc_div8_stage
XSTAGE3 QUARTER EIGHTH HOLD VDD VSS pelosc_div8_stage

* buffer the dynamic output
* The held state has EIGHTH high, so DIV8 is low until the fourth CLK edge after release.
XBUFFER_P DIV8 EIGHTH VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 60 ps rise into 5 fF at tt
XBUFFER_N DIV8 EIGHTH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 60 ps rise into 5 fF at tt

.ends pelosc_div8
