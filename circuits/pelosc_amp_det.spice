* pelosc amplitude detector

.subckt pelosc_amp_det TANKP TANKN VREF IDET DET REP VDD VSS

* Taps on the tank lines
* 0.4 pF against about 20 fF at the follower gate, a 0.95 divider.
* 12 kohm to VREF puts the high-pass corner at 32 MHz. The followers' gate
* charge shifts the mean gate voltage whenever the amplitude moves, and at an
* 8 MHz corner (45 kohm) that shift decayed inside the loop's bandwidth and left
* a 1% tail over 150 ns at ff. The 12 kohm cost about 3% of the tank's Rp.
XCOUPLEP GATEP TANKP sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCOUPLEN GATEN TANKN sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XBIASP GATEP VREF VSS sky130_fd_pr__res_high_po_0p35 l=11
XBIASN GATEN VREF VSS sky130_fd_pr__res_high_po_0p35 l=11

* Minimum followers
* 2 uA on average, 1 uA a side, arrives in peaks of about 7 uA. Each body is
* tied to its source, which keeps DET at 1.00 V (tt) and 1.14 V (ss) and
* leaves the pull-up 0.47 V.
XFOLLOWP1 VSS GATEP DET DET sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XFOLLOWP2 VSS GATEP DET DET sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XFOLLOWN1 VSS GATEN DET DET sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XFOLLOWN2 VSS GATEN DET DET sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* Hold capacitor
* Kept small so that the hold node's pole stays well above the loop's crossover
* at ff, where the followers' n*Ut is largest. The ripple is 7 to 9 mV.
XHOLD DET VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* Replica with its gates at VREF/7
* The followers' source-gate voltage grows with the amplitude, so a gate at VSS
* gave a step gain of 2.3 (tt) to 2.4 (ff) from VREF to amplitude. A seventh
* of VREF on the replica's gates brings it to 1.94 to 2.07.
XRCOUPLEP RGATEP VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XRCOUPLEN RGATEN VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XRBIASP RGATEP RTAP VSS sky130_fd_pr__res_high_po_0p35 l=11
XRBIASN RGATEN RTAP VSS sky130_fd_pr__res_high_po_0p35 l=11
XRFOLLOWP1 VSS RGATEP REP REP sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XRFOLLOWP2 VSS RGATEP REP REP sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XRFOLLOWN1 VSS RGATEN REP REP sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XRFOLLOWN2 VSS RGATEN REP REP sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XRHOLD REP VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Replica gate divider, seven 45 kohm units, 0.95 uA from VREF
XDIVTOP1 VREF RDIV1 VSS sky130_fd_pr__res_high_po_0p35 l=44
XDIVTOP2 RDIV1 RDIV2 VSS sky130_fd_pr__res_high_po_0p35 l=44
XDIVTOP3 RDIV2 RDIV3 VSS sky130_fd_pr__res_high_po_0p35 l=44
XDIVTOP4 RDIV3 RDIV4 VSS sky130_fd_pr__res_high_po_0p35 l=44
XDIVTOP5 RDIV4 RDIV5 VSS sky130_fd_pr__res_high_po_0p35 l=44
XDIVTOP6 RDIV5 RTAP VSS sky130_fd_pr__res_high_po_0p35 l=44
XDIVBOT RTAP VSS VSS sky130_fd_pr__res_high_po_0p35 l=44
* Speed-up capacitor, a seventh of the tap's load
* The divider and the replica's tap capacitors have a time constant of about
* 36 ns, which left a slow tail on every VREF step.
XDIVCAP VREF RTAP sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7

* Pull-up mirror, 1 uA units
* 0.67 uA/um at L=1, gm/ID 12 on the table
XDIODE1 IDET IDET VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XDIODE2 IDET IDET VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XDIODE3 IDET IDET VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XDIODE4 IDET IDET VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XDIODE5 IDET IDET VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPULLDET1 DET IDET VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPULLDET2 DET IDET VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* The replica runs at 3.5 times the detector current. Together with the
* replica's gates at VREF/7 this matches the larger source-gate voltage that
* the followers need to pass their current in short peaks, and sets the
* amplitude within 1.6% of 2*VREF at tt, ss and ff.
XPULLREP1 REP IDET VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPULLREP2 REP IDET VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPULLREP3 REP IDET VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPULLREP4 REP IDET VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPULLREP5 REP IDET VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPULLREP6 REP IDET VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPULLREP7 REP IDET VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends pelosc_amp_det
