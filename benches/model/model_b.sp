model_b: fitted Verilog-A model in the TIA fixture, range B
.param range_level=1 cbench=10n
.include benches/model/esscat_fit.spice
.include esscat_model.inc
.include benches/tia_fixture.inc
.include benches/model/model.inc
.end
