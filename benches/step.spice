* pelosc time step

* maximum step of the whole-circuit transients
.param max_step = 20p

* These benches keep 10 ps: at 20 ps one of their figures moves by more than a tenth of its
* margin against 10 ps, or the larger step saves no CPU time (the time step records).
* startup: loop settling at ff 94.7 against 89.8 ns, margin 10.2 ns, and the clock
* qualification's gate rise-minus-fall delay at tt -3.51 against -3.80 ps, margin 1.25 ps
* to 0.5% of the period
.param startup_max_step = 10p
* agc: every move within a tenth of its margin (overshoot at ff 11.50 against 10.65%,
* margin 9.35%), but 27.9 CPU minutes at tt against 28.2, so nothing is saved
.param agc_max_step = 10p
* tune and span: the monotonic step at ss (0.012% against a limit of 0) was not compared
* at 20 ps, so both keep the step they were checked at
.param tune_max_step = 10p
.param span_max_step = 10p
* model: agreement at tt 0.216% against 0.305%, margin 0.695%, which takes the
* whole frequency shift of the step
.param model_max_step = 10p
* top: count error at ff -0.42 against +0.55, margin 0.45, because the count
* drops by one as the gate's phase moves with the step
.param top_max_step = 10p

* standby bench, EN low
* Each value of the tank noise is a breakpoint, so above the noise hold the step
* sets no time point.
.param standby_max_step = 100n
