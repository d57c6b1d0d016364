ac_a: transimpedance, bandwidth and phase, range A
.param range_level=0 cbench=10n
.include cells/esscat.spice
.include benches/tia_fixture.inc
.include benches/ac.inc
.end
