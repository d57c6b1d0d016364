probe_a: motional loop probe of the whole circuit, range A, 1 kohm resonator
.param range_level=0 rm=1k q=100 settle_cycles=300 kick_cycles=400
.include cells/esscat.spice
.include benches/resonator.inc
.include benches/study/probe.inc
.end
