probe_b: motional loop probe of the whole circuit, range B, 4 kohm resonator
.param range_level=1 rm=4k q=100 settle_cycles=300 kick_cycles=400
.include cells/esscat.spice
.include benches/resonator.inc
.include benches/study/probe.inc
.end
