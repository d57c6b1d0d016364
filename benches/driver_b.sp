driver_b: driver alone, small-signal gain and phase at 40 MHz, range B
.param range_level=1
.include cells/esscat.spice
.include benches/driver.inc
.end
