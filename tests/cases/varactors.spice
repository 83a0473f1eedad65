* Varactor fingers of a small extracted core, written here for the finger merge's tests
.subckt varactors VCTRL TANKP TANKN VSS
XV1 VCTRL TANKP VSS sky130_fd_pr__cap_var_lvt w=10 l=0.3
XV2 VCTRL TANKP VSS sky130_fd_pr__cap_var_lvt w=10 l=0.3
XV4 VCTRL TANKN VSS sky130_fd_pr__cap_var_lvt w=10 l=0.3
XSWAP TANKP VCTRL VSS sky130_fd_pr__cap_var_lvt w=10 l=0.3
XV3 VCTRL TANKP VSS sky130_fd_pr__cap_var_lvt w=10 l=0.3 m=2
XV5 VCTRL TANKN VSS sky130_fd_pr__cap_var_lvt w=10 l=0.3 m=2
XWIDE VCTRL TANKP VSS sky130_fd_pr__cap_var_lvt w=12 l=0.3
.ends varactors
