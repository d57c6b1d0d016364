tia_b: transistor TIA for the model fit, range B
.param range_level=1 cbench=10n
.param fsig=40e6 step_cycles=6 steps=6 swing_unit=3.125u
.include cells/esscat.spice
.include benches/tia_fixture.inc
.include benches/model/tia.inc
.end
