* pelosc bias mirrors

.subckt pelosc_bias IBIAS IBN IPRESET IOTA IDET EN VDD VSS

* Input diode, four units of 5 uA
* 2.5 uA/um at L=2 for matching, Vgs 0.76 V (tt), 0.81 V (ss)
XNDIODE1 IBIAS IBIAS DIODES VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNDIODE2 IBIAS IBIAS DIODES VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNDIODE3 IBIAS IBIAS DIODES VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNDIODE4 IBIAS IBIAS DIODES VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Source switches, equal drops on each side
* The pin current still flows while EN is low, but from the bench's source and
* not from VDD. The diode's switch is held on so that its 3 mV drop matches the
* gated sides.
XDIODESW DIODES VDD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XREFSW REFS EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDETSW DETS EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Reference for the sourcing mirror
XNREF1 PBIAS IBIAS REFS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNREF2 PBIAS IBIAS REFS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNREF3 PBIAS IBIAS REFS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNREF4 PBIAS IBIAS REFS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Sink for the detector mirror, 5 uA
XNDET1 IDET IBIAS DETS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Sourcing diode, four units of 5 uA
* 0.63 uA/um at L=1 for gm/ID 12, so that PBIAS stays at 0.38 V at ss
XPDIODE1 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPDIODE2 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPDIODE3 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPDIODE4 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Mirror gates to VDD while EN is low
* Left floating, a diode node creeps towards VDD through its own subthreshold
* current, which its mirror copies for microseconds.
XPBIASOFF PBIAS EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIDETOFF IDET EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Converter bias, 20 uA
XPCONV1 IBN PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPCONV2 IBN PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPCONV3 IBN PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPCONV4 IBN PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Start-up preset replica, 55 uA
XPPRESET1 IPRESET PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPPRESET2 IPRESET PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPPRESET3 IPRESET PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPPRESET4 IPRESET PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPPRESET5 IPRESET PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPPRESET6 IPRESET PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPPRESET7 IPRESET PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPPRESET8 IPRESET PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPPRESET9 IPRESET PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPPRESET10 IPRESET PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPPRESET11 IPRESET PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Amplitude-loop OTA, 5 uA
XPOTA1 IOTA PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Start-up boost
* A one-shot from the EN edge sinks about 135 uA more from PBIAS (tt), so the
* mirrors, the preset among them, run at five to eight times their current until
* the pulse ends. The boosted preset precharges the OTA output through the preset
* switch, and its overshoot pulls TAILG down, which releases the tail within 10 ns
* (13 ns at ff and -40 C). With EN low, and once the pulse has ended, no boost
* device carries current.
XBOOSTENP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter, drives only the reset and the NOR
XBOOSTENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
XBOOSTR EN BOOSTDELAY VSS sky130_fd_pr__res_high_po_0p35 l=20 $ about 22 kohm, 10 ns with the MIM
XBOOSTC BOOSTDELAY VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.46 pF, a pulse of 6 ns (ff) to 10 ns (ss)
XBOOSTRESET BOOSTDELAY ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties the MIM within a 20 ns EN-low pulse
XBOOSTNORP1 BOOSTMID ENB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, twice the n side
XBOOSTNORP2 BOOST BOOSTDELAY BOOSTMID VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, twice the n side
XBOOSTNORN1 BOOST ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
XBOOSTNORN2 BOOST BOOSTDELAY VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
XBOOSTSW PBIAS BOOST BOOSTD VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ wide enough that the sink, not the switch, sets the current
XBOOSTREF BOOSTD IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 135 uA at the reference's gate (tt), L=1 to keep its gate load small

.ends pelosc_bias
