driver_a: driver alone, small-signal gain and phase at 40 MHz, range A
.param range_level=0
.include cells/esscat.spice
.include benches/driver.inc
.end
