ac_a: transimpedance, bandwidth and phase, range B
.param range_level=1
.include cells/esscat.spice
.include benches/tia_fixture.inc
.include benches/ac.inc
.end
