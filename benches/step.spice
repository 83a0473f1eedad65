* pelosc time step

* maximum step of the whole-circuit transients
.param max_step = 20p
