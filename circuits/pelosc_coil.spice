* pelosc coil model

.subckt pelosc_coil TANKP TANKN CT

* Two halves with k = 0.5, wound so that a differential current aids in both
* (10 nH differential, 0.83 nH common mode)
L1 TANKP WINDP 3.333n
L2 CT WINDN 3.333n
K1 L1 L2 0.5

* Series loss for Q = 12 at 1 GHz
R1 WINDP CT 2.62
R2 WINDN TANKN 2.62

.ends pelosc_coil
