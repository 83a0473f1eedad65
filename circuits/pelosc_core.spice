* pelosc LC core

.subckt pelosc_core TANKP TANKN CT VCTRL TAILG VDD VSS

* Cross-coupled pair
* 0.5 mA a side at 6.4 uA/um gives gm/ID 16 on the L=0.18 table and gm*Rp/2 near 3
* L=0.18 doubles gm/gds over L=0.15 (41 against 22)
* The tables give Vgs 0.77 V (tt) and 0.85 V (ss) at gm/ID 15, above the 0.65 V
* first estimate. The pair conducts in pulses at the peaks, so the tank common
* mode settles at 0.59 V (tt), 0.63 V (ss) and 0.56 V (ff).
XPAIRP1 TANKP TANKN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.18 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XPAIRP2 TANKP TANKN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.18 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XPAIRP3 TANKP TANKN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.18 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XPAIRP4 TANKP TANKN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.18 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XPAIRN1 TANKN TANKP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.18 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XPAIRN2 TANKN TANKP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.18 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XPAIRN3 TANKN TANKP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.18 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XPAIRN4 TANKN TANKP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.18 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* Tail mirror, 1:10
* The diode unit is drawn in the middle of the tail row, so the ratio matches
* in one well. The amplitude loop's V-to-I device pulls its current.
XTAILDIODE TAILG TAILG VDD VDD sky130_fd_pr__pfet_01v8 w=55 l=0.35 nf=10 ad=7.975 as=9.57 pd=57.9 ps=69.48
* 1.0 mA at 1.8 uA/um, gm/ID 12 on the L=0.35 table, Vsg 1.05 V (tt), 1.20 V (ss)
* L=0.15 is avoided because its gm/gds of 8.7 doubles the 1:10 ratio at the
* tail's 1.2 V of Vsd.
XTAIL1 CT TAILG VDD VDD sky130_fd_pr__pfet_01v8 w=55 l=0.35 nf=10 ad=7.975 as=9.57 pd=57.9 ps=69.48
XTAIL2 CT TAILG VDD VDD sky130_fd_pr__pfet_01v8 w=55 l=0.35 nf=10 ad=7.975 as=9.57 pd=57.9 ps=69.48
XTAIL3 CT TAILG VDD VDD sky130_fd_pr__pfet_01v8 w=55 l=0.35 nf=10 ad=7.975 as=9.57 pd=57.9 ps=69.48
XTAIL4 CT TAILG VDD VDD sky130_fd_pr__pfet_01v8 w=55 l=0.35 nf=10 ad=7.975 as=9.57 pd=57.9 ps=69.48
XTAIL5 CT TAILG VDD VDD sky130_fd_pr__pfet_01v8 w=55 l=0.35 nf=10 ad=7.975 as=9.57 pd=57.9 ps=69.48
XTAIL6 CT TAILG VDD VDD sky130_fd_pr__pfet_01v8 w=55 l=0.35 nf=10 ad=7.975 as=9.57 pd=57.9 ps=69.48
XTAIL7 CT TAILG VDD VDD sky130_fd_pr__pfet_01v8 w=55 l=0.35 nf=10 ad=7.975 as=9.57 pd=57.9 ps=69.48
XTAIL8 CT TAILG VDD VDD sky130_fd_pr__pfet_01v8 w=55 l=0.35 nf=10 ad=7.975 as=9.57 pd=57.9 ps=69.48
XTAIL9 CT TAILG VDD VDD sky130_fd_pr__pfet_01v8 w=55 l=0.35 nf=10 ad=7.975 as=9.57 pd=57.9 ps=69.48
XTAIL10 CT TAILG VDD VDD sky130_fd_pr__pfet_01v8 w=55 l=0.35 nf=10 ad=7.975 as=9.57 pd=57.9 ps=69.48

* Varactor units
* W=10 L=0.3 swings 6 to 27 fF at a Q of 10 to 15 at 1 GHz, where W=5 L=0.6
* gives the same swing at a Q of 6 to 8 because of the well resistance.
XVARP1 VCTRL TANKP VSS sky130_fd_pr__cap_var_lvt w=10 l=0.3
XVARN1 VCTRL TANKN VSS sky130_fd_pr__cap_var_lvt w=10 l=0.3
XVARP2 VCTRL TANKP VSS sky130_fd_pr__cap_var_lvt w=10 l=0.3
XVARN2 VCTRL TANKN VSS sky130_fd_pr__cap_var_lvt w=10 l=0.3
XVARP3 VCTRL TANKP VSS sky130_fd_pr__cap_var_lvt w=10 l=0.3
XVARN3 VCTRL TANKN VSS sky130_fd_pr__cap_var_lvt w=10 l=0.3
XVARP4 VCTRL TANKP VSS sky130_fd_pr__cap_var_lvt w=10 l=0.3
XVARN4 VCTRL TANKN VSS sky130_fd_pr__cap_var_lvt w=10 l=0.3
XVARP5 VCTRL TANKP VSS sky130_fd_pr__cap_var_lvt w=10 l=0.3
XVARN5 VCTRL TANKN VSS sky130_fd_pr__cap_var_lvt w=10 l=0.3
XVARP6 VCTRL TANKP VSS sky130_fd_pr__cap_var_lvt w=10 l=0.3
XVARN6 VCTRL TANKN VSS sky130_fd_pr__cap_var_lvt w=10 l=0.3
XVARP7 VCTRL TANKP VSS sky130_fd_pr__cap_var_lvt w=10 l=0.3
XVARN7 VCTRL TANKN VSS sky130_fd_pr__cap_var_lvt w=10 l=0.3
XVARP8 VCTRL TANKP VSS sky130_fd_pr__cap_var_lvt w=10 l=0.3
XVARN8 VCTRL TANKN VSS sky130_fd_pr__cap_var_lvt w=10 l=0.3
XVARP9 VCTRL TANKP VSS sky130_fd_pr__cap_var_lvt w=10 l=0.3
XVARN9 VCTRL TANKN VSS sky130_fd_pr__cap_var_lvt w=10 l=0.3
XVARP10 VCTRL TANKP VSS sky130_fd_pr__cap_var_lvt w=10 l=0.3
XVARN10 VCTRL TANKN VSS sky130_fd_pr__cap_var_lvt w=10 l=0.3
XVARP11 VCTRL TANKP VSS sky130_fd_pr__cap_var_lvt w=10 l=0.3
XVARN11 VCTRL TANKN VSS sky130_fd_pr__cap_var_lvt w=10 l=0.3
XVARP12 VCTRL TANKP VSS sky130_fd_pr__cap_var_lvt w=10 l=0.3
XVARN12 VCTRL TANKN VSS sky130_fd_pr__cap_var_lvt w=10 l=0.3
XVARP13 VCTRL TANKP VSS sky130_fd_pr__cap_var_lvt w=10 l=0.3
XVARN13 VCTRL TANKN VSS sky130_fd_pr__cap_var_lvt w=10 l=0.3
XVARP14 VCTRL TANKP VSS sky130_fd_pr__cap_var_lvt w=10 l=0.3
XVARN14 VCTRL TANKN VSS sky130_fd_pr__cap_var_lvt w=10 l=0.3
XVARP15 VCTRL TANKP VSS sky130_fd_pr__cap_var_lvt w=10 l=0.3
XVARN15 VCTRL TANKN VSS sky130_fd_pr__cap_var_lvt w=10 l=0.3
XVARP16 VCTRL TANKP VSS sky130_fd_pr__cap_var_lvt w=10 l=0.3
XVARN16 VCTRL TANKN VSS sky130_fd_pr__cap_var_lvt w=10 l=0.3

.ends pelosc_core
