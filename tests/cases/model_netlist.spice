* Cells of a model bench: a core with four varactor units and a resistor
.subckt pelosc_core TANKP TANKN CT VCTRL TAILG VDD VSS
X1 VCTRL TANKP VSS sky130_fd_pr__cap_var_lvt w=10 l=0.3
X2 VSS TANKP TANKN VSS sky130_fd_pr__nfet_01v8 ad=11.6 pd=84.64 as=11.6 ps=84.64 w=80 l=0.18 nf=16
X3 VCTRL TANKN VSS sky130_fd_pr__cap_var_lvt w=10 l=0.3
X4 VCTRL TANKP VSS sky130_fd_pr__cap_var_lvt
+ w=10 l=0.3
X5 VCTRL TANKN VSS sky130_fd_pr__cap_var_lvt w=10 l=0.3
Cw0 TANKN TANKP 1.5e-14
.ends

.subckt pelosc_coil TANKP TANKN CT
L1 TANKP WINDP 3.333n
.ends pelosc_coil
