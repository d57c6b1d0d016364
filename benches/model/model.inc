.control
op

ac dec 100 1e6 3e9
write model_ac.raw v(outp) v(outn) v(sense)

noise v(outp,outn) iin lin 1 40e6 40e6
setplot noise1
write model_noise.raw inoise_spectrum
.endc
