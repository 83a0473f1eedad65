* pelosc amplitude detector

.subckt pelosc_amp_det TANKP TANKN VREF IDET DET REP VDD VSS

* Taps on the tank lines
* 0.4 pF against about 20 fF at the follower gate, a 0.95 divider that the
* replica ratio absorbs. 45 kohm to VREF puts the high-pass corner at 8 MHz.
XCOUPLEP GATEP TANKP sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCOUPLEN GATEN TANKN sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XBIASP GATEP VREF VSS sky130_fd_pr__res_high_po_0p35 l=44
XBIASN GATEN VREF VSS sky130_fd_pr__res_high_po_0p35 l=44

* Minimum followers
* 1 uA on average arrives in peaks near 3.7 uA, 0.23 uA/um at L=0.5, where the
* pfet table has its gm/ID plateau of 17. Each body is tied to its source,
* which keeps DET at 0.96 V (tt) and 1.10 V (ss) and leaves the pull-up 0.5 V.
XFOLLOWP1 VSS GATEP DET DET sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XFOLLOWP2 VSS GATEP DET DET sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XFOLLOWN1 VSS GATEN DET DET sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XFOLLOWN2 VSS GATEN DET DET sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* Hold capacitor, about 5 mV of ripple together with the OTA input
XHOLD DET VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* Replica with its gates at VSS
XRCOUPLEP RGATEP VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XRCOUPLEN RGATEN VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XRBIASP RGATEP VSS VSS sky130_fd_pr__res_high_po_0p35 l=44
XRBIASN RGATEN VSS VSS sky130_fd_pr__res_high_po_0p35 l=44
XRFOLLOWP1 VSS RGATEP REP REP sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XRFOLLOWP2 VSS RGATEP REP REP sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XRFOLLOWN1 VSS RGATEN REP REP sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XRFOLLOWN2 VSS RGATEN REP REP sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XRHOLD REP VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* Pull-up mirror, 1 uA units
* 0.67 uA/um at L=1, gm/ID 12 on the table
XDIODE1 IDET IDET VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XDIODE2 IDET IDET VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XDIODE3 IDET IDET VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XDIODE4 IDET IDET VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XDIODE5 IDET IDET VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPULLDET1 DET IDET VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* The replica runs at 7 times the detector current. This matches the larger
* source-gate voltage that the followers need to pass their current in short
* peaks, sqrt(2*pi*A/(2*n*Ut)) at A = 0.6 V.
XPULLREP1 REP IDET VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPULLREP2 REP IDET VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPULLREP3 REP IDET VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPULLREP4 REP IDET VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPULLREP5 REP IDET VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPULLREP6 REP IDET VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPULLREP7 REP IDET VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends pelosc_amp_det
