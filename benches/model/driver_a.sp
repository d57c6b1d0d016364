driver_a: driver alone for the model fit, range A
.param range_level=0 vcm=0.84
.param fsig=40e6 step_cycles=6 steps=7 swing_unit=4m
.include cells/esscat.spice
.include benches/model/driver.inc
.end
