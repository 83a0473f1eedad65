* pelosc top level

.subckt pelosc VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VCTRL VREF IBIAS CLK DIV8 CLK_OK

* Tank, outside and inside the drawn core
XCOIL TANKP TANKN CT pelosc_coil
XCORE TANKP TANKN CT VCTRL TAILG VDD VSS pelosc_core
XCAPS TANKP TANKN CT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS pelosc_tank_caps

* Amplitude loop and bias
XDET TANKP TANKN VREF IDET DET REP VDD VSS pelosc_amp_det
XAGC DET REP EN IOTA IPRESET TAILG VDD VSS pelosc_agc
XBIAS IBIAS IBN IPRESET IOTA IDET EN VDD VSS pelosc_bias

* Clock path
* The converter stays on after EN falls until the gate has closed in a low phase.
* The divider is held while the gate is closed, and so released in a low phase of CLK.
XCONV TANKP TANKN CONV_EN IBN CONV VDD VSS pelosc_cml2cmos
XQUAL CONV EN CLK CLK_OK CONV_EN DIV_HOLD VDD VSS pelosc_clkq
XDIV CLK DIV_HOLD DIV8 VDD VSS pelosc_div8

* Clock-tree input and the first branch it drives
XTREE CLK VSS VSS VDD VDD CLKTREE sky130_fd_sc_hd__clkbuf_16
CTREE CLKTREE VSS 50f

* Estimated wire loads outside the drawn core
* The core's own wiring comes from its extraction. These are the runs from the
* core's edge to the coil, the bank, the converter, the detector taps and the
* amplitude loop, which no layout holds yet.
CWIRETP TANKP VSS 15f
CWIRETN TANKN VSS 15f
CWIRECT CT VSS 10f
CWIRETAIL TAILG VSS 10f
CWIRECLK CLK VSS 10f
CWIREDIV DIV8 VSS 3f
CWIREOK CLK_OK VSS 3f
CWIREHOLD DIV_HOLD VSS 2f
CWIREDET DET VSS 2f
CWIREREP REP VSS 2f

.ends pelosc
