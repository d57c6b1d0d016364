* SWING STIMULUS
* A 40 MHz cosine into sense that doubles its amplitude every step_cycles cycles from
* swing_unit, each step on a peak, and is zero at the operating point. A sine stepped at its zero
* crossings would leave a net charge on sense with every step, which only the 1.2 Mohm input bias
* removes, and the shifted bias moved the range A fundamental by 3 to 12% at tt. vswing reads the
* current back.
.csparam fsig={fsig} step_cycles={step_cycles} steps={steps} tstop={steps*step_cycles/fsig}
bswing 0 swing i=time > 0 ? swing_unit*pow(2, min(floor(time*fsig/step_cycles), steps-1))*cos(6.283185307179586*fsig*time) : 0
vswing swing sense dc 0

.option method=trap
.control
op
write tia_op.raw v(outp) v(outn) i(vdd)

ac dec 100 1e6 3e9
write tia_ac.raw v(outp) v(outn) v(sense)

noise v(outp,outn) iin lin 1 40e6 40e6
setplot noise1
write tia_noise.raw inoise_spectrum

* SWING
* Trapezoidal integration at 50 points a cycle, as in the swing benches.
tran 0.5n $&tstop 0 0.5n
write tia_swing.raw v(outp) v(outn) i(vswing)
.endc
