* pelosc amplitude loop

.subckt pelosc_agc DET REP EN IOTA IPRESET TAILG VDD VSS

* OTA tail, 5 uA from two units of 2.5 uA
XOTADIODE1 IOTA IOTA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOTADIODE2 IOTA IOTA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOTATAIL1 OTATAIL IOTA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOTATAIL2 OTATAIL IOTA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOTAEN OTASOURCE EN OTATAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Input pair, detector on the diode side
* 1.25 uA a device at 0.42 uA/um, gm/ID 16, L=4 for gm/gds near 260
XINDET1 MIRROR DET OTASOURCE VSS sky130_fd_pr__nfet_01v8 w=3 l=4 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XINDET2 MIRROR DET OTASOURCE VSS sky130_fd_pr__nfet_01v8 w=3 l=4 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XINREP1 VG REP OTASOURCE VSS sky130_fd_pr__nfet_01v8 w=3 l=4 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XINREP2 VG REP OTASOURCE VSS sky130_fd_pr__nfet_01v8 w=3 l=4 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Mirror load
* The low-threshold pfet puts the mirror at 0.59 V at ss, where a pfet_01v8
* load (Vsg 1.18 V) would leave the input pair in triode. L=6 gives 46.6,
* 44.9 and 46.9 dB at tt, ss and ff. L=8 gave 0.3 dB more but its mirror pole
* made the loop ring at ff, and a longer input pair loads the hold node.
XLOADD1 MIRROR MIRROR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLOADD2 MIRROR MIRROR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLOADO1 VG MIRROR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLOADO2 VG MIRROR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Dominant pole and a zero near 22 MHz
* 0.47 pF puts the crossover near 9 MHz (ss) to 15 MHz (ff), so a 25%
* amplitude error is gone within 100 ns. The zero adds the phase that the hold
* node and the tank envelope take near crossover, which is least at ff.
XCOMP VGZ VSS sky130_fd_pr__cap_mim_m3_1 w=15.3 l=15.3
XZERO VG VGZ VSS sky130_fd_pr__res_high_po_0p35 l=14

* Degenerated V-to-I, two units
* 50 uA a unit at 3.1 uA/um, gm/ID 15 on the L=0.5 table. 3.35 kohm gives
* gm*R near 2.5 and drops 0.21 V at ss, leaving 0.2 V of Vds under TAILG.
XVTOI1 VTOID VG VTOIS1 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XDEGEN1 VTOIS1 VSS VSS sky130_fd_pr__res_high_po_0p69 l=6
XVTOI2 VTOID VG VTOIS2 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XDEGEN2 VTOIS2 VSS VSS sky130_fd_pr__res_high_po_0p69 l=6
XVTOIEN TAILG EN VTOID VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* Tail release
* The tail mirror's diode unit sits in the core's tail row.
XTAILOFF TAILG EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Start-up preset
* One V-to-I unit at 2.75 times IBIAS sets the gate that two units need for
* 110 uA. The regulated current is higher at ss and lower at ff, so this puts
* the amplitude at hand-over about 12% low at ss and 13% high at ff.
XPRESET IPRESET IPRESET PRESETS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XPRESETR PRESETS VSS VSS sky130_fd_pr__res_high_po_0p69 l=6
* The switch has 80 ns to charge VG, so it is small. The wide switch it
* replaces injected enough charge to kick the amplitude by 7% at ss.
XPRESETN VG PRESETTING IPRESET VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPRESETP VG PRESETTINGB IPRESET IPRESET sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Hand-over to the OTA
* The switch stays closed until the tank has grown under the preset, about
* 78 ns (ff) to 115 ns (ss) after EN rises. A hand-over 20 ns earlier left the
* loop's last 0.3% only 10 ns sooner, and over 100 ns after the hand-over. An
* OTA that takes over before the tank swings sees a detector with no swing and
* winds its output up. At ss and 1.62 V a
* plain transmission gate is off at the preset level of about 1 V, so the
* PMOS side is a low-threshold device in its own well, tied to the replica side,
* which removes its body effect. With EN low nothing in this block draws current
* and VG rests near the preset diode's threshold.
XENP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDELAYR EN ENSLOW VSS sky130_fd_pr__res_high_po_0p35 l=145
XDELAYC ENSLOW VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XDELAYRESET ENSLOW ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPRESETTINGP PRESETTING ENSLOW VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPRESETTINGN PRESETTING ENSLOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPRESETTINGBP PRESETTINGB PRESETTING VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPRESETTINGBN PRESETTINGB PRESETTING VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Detector outputs joined while presetting
* Both hold nodes start from VSS, and the detector's 2 uA would take about
* 100 ns to catch the replica's 7 uA, which the OTA would read as a large
* amplitude. Joined, they charge together and the OTA starts balanced. The
* PMOS side sits in its own well for the same reason as the preset switch.
XJOINN DET PRESETTING REP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XJOINP DET PRESETTINGB REP REP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends pelosc_agc
