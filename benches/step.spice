* pelosc time step

* maximum step of the whole-circuit transients
.param max_step = 20p

* standby bench, EN low and nothing oscillating
.param standby_step = 10n
