ac_b: transimpedance, bandwidth and phase, range B
.param range_level=1 cbench=10n
.include cells/esscat.spice
.include benches/tia_fixture.inc
.include benches/ac.inc
.end
