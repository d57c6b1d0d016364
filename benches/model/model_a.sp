model_a: fitted Verilog-A model in the TIA fixture, range A
.param range_level=0 cbench=10n
.include benches/model/esscat_fit.spice
.include esscat_model.inc
.include benches/tia_fixture.inc
.include benches/model/model.inc
.end
