noise_a: input-referred current noise, range A
.param range_level=0 cbench=10n
.include cells/esscat.spice
.include benches/tia_fixture.inc
.control
op
noise v(outp,outn) iin lin 1 40e6 40e6
setplot noise1
let in_40m_pa = 1e12*inoise_spectrum
print in_40m_pa
.endc
.end
