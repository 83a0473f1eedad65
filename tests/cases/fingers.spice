* Fingers of a small extracted cell
.subckt fingers A B G G2 VDD VSS
XA1 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=2 l=0.15
Cw0 A VSS 1.5e-15
XA2 VSS G A VSS sky130_fd_pr__nfet_01v8 ad=0.4 pd=4 as=0.8 ps=8 w=2 l=0.15
XP1 B G VDD VDD sky130_fd_pr__pfet_01v8 ad=0.3 pd=3 as=0.3 ps=3 w=3 l=0.35
XA3 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.01 pd=0.1 as=0.02 ps=0.2 w=2 l=0.15
XV1 G2 A VSS sky130_fd_pr__cap_var_lvt w=10 l=0.3
XP2 VDD G B VDD sky130_fd_pr__pfet_01v8 ad=0.5 pd=5
+ as=0.6 ps=6 w=3 l=0.35
XGATE A G2 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=2 l=0.15
XLENGTH A G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=2 l=0.18
XMODEL A G VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.2 ps=2 w=2 l=0.15
XDRAIN B G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=2 l=0.15
Cw1 A B 2.25e-16
.ends fingers
