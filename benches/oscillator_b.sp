oscillator_b: whole circuit on a 40 MHz, Q 100, 4 kohm resonator, range B
.param range_level=1 rm=4k q=100 settle_cycles=300 kick_cycles=500
.include cells/esscat.spice
.include benches/resonator.inc
.include benches/oscillator.inc
.end
