tia_a: transistor TIA for the model fit, range A
.param range_level=0 cbench=10n
.param fsig=40e6 step_cycles=6 steps=5 swing_unit=12.5u
.include cells/esscat.spice
.include benches/tia_fixture.inc
.include benches/model/tia.inc
.end
