oscillator: whole circuit on a 40 MHz, Q 100, 1 kohm resonator, range A
.param range_level=0 rm=1k q=100 settle_cycles=300 kick_cycles=400
.include cells/esscat.spice
.include benches/resonator.inc
.include benches/oscillator.inc
.end
