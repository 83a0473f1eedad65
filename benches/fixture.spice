* pelosc bench fixture

* supply through its package and grid resistance
VSUP vsup 0 {vdd}
RSUP vsup vdd 0.2

* bias current into the pin, from a source of finite impedance
IBIAS 0 ibias 20u
RBIAS ibias 0 10meg

* device under test
XDUT vdd 0 en trim0 trim1 trim2 trim3 trim4 vctrl vref ibias clk div8 clk_ok pelosc

* test-logic input on the divided clock
CDIV div8 0 3f

* start-up from the thermal noise of the tank's parallel resistance, 4kT/754 ohm, each value held for noise_hold
INOISE xdut.tankp xdut.tankn dc 0 trrandom(2 {noise_hold} 0 0.235u 0)

* start-up imbalance of 1 mV on the tank's differential capacitance
* The start-up boost releases the tail within 13 ns at the corners and at fast and cold, so
* the charge comes at one fixed delay after the enable edge, once the pair has gain. Given at
* the edge itself, it would decay with the tank's 3.8 ns before the pair had any gain. Each
* deck sets tank_cap.
IKICK xdut.tankn xdut.tankp pulse(0 {tank_cap*1m/40p} {enable+kick_delay} 10p 10p 30p 1)

* operating point of the tank lines
* With EN low the pair and the tail are off, and the tank floats on leakage. At ff, 1.98 V and
* -40 C Newton's first steps from zero then overflow the varactor model's cosh, so the lines
* start from their EN-low level of about 0.1 V.
.nodeset v(xdut.tankp)=0.1 v(xdut.tankn)=0.1 v(xdut.ct)=0.1
