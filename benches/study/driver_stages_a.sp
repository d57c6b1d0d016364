driver_stages_a: driver stage outputs, range A
.param range_level=0
.include cells/esscat.spice
.include benches/study/driver_stages.inc
.end
