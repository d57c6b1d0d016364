driver_stages_b: driver stage outputs, range B
.param range_level=1
.include cells/esscat.spice
.include benches/study/driver_stages.inc
.end
