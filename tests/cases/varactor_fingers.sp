varactor fingers driven by the regulated swing, written here for the finger merge's tests
* The test fills in the kit path and the varactor instances under test at the two marked places.
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include @PDK@/libs.tech/combined/continuous/parameters_fet_tt.spice
.include @PDK@/libs.tech/combined/continuous/parameters_res_nom.spice
.include @PDK@/libs.tech/combined/continuous/parameters_cap_nom.spice
.include @PDK@/libs.tech/combined/continuous/models_global.spice
.include @PDK@/libs.tech/combined/continuous/models_fet.spice
.include @PDK@/libs.tech/combined/continuous/models_bjt.spice
.include @PDK@/libs.tech/combined/continuous/models_diodes.spice
.include @PDK@/libs.tech/combined/continuous/models_resistors.spice
.include @PDK@/libs.tech/combined/continuous/models_capacitors.spice
.include @PDK@/libs.tech/combined/corners/tt.spice
.include @PDK@/libs.tech/combined/corners/tt/specialized_cells.spice
.include @PDK@/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include @PDK@/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
VC vc 0 0.9
VT t 0 sin(0.6 0.4 1g)
VM t tp 0
@UNITS@
.tran 5p 3n
.control
run
meas tran charge integ i(VM) from=2n to=2.25n
.endc
.end
