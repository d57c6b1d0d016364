Verilog-A model: transimpedance, range pin, input noise and supply current
* The drive pin is held, so the dummy electrode carries no current and only the 1 pF of the
* source loads sense. At DC the TIA output is z (lag_zero / lag_pole) iin ahead of the limiter.
.include va_params.inc
vdd vdd 0 1.2
vrange range 0 0
iin 0 sense dc 0 ac 1
celectrode sense drive 1p
vhold drive 0 dc 1
ndut sense drive outp outn range vdd 0 esscat_test
coutp outp 0 200f
coutn outn 0 200f
.control
op
write tia_op_a.raw i(vdd)
ac dec 200 1e6 5e9
write tia_ac_a.raw v(outp) v(outn)
noise v(outp,outn) iin dec 10 1e6 1e9
write tia_noise_a.raw noise1.all
dc iin -200u 200u 1u
write tia_clip_a.raw v(outp) v(outn)

alter vrange dc=1.2
op
write tia_op_b.raw i(vdd)
ac dec 200 1e6 5e9
write tia_ac_b.raw v(outp) v(outn)
noise v(outp,outn) iin dec 10 1e6 1e9
write tia_noise_b.raw noise3.all
dc iin -100u 100u 0.5u
write tia_clip_b.raw v(outp) v(outn)

* RANGE THRESHOLD
* 0.6 V lies 60 mV below half of 1.32 V and 60 mV above half of 1.08 V.
alter vrange dc=0.6
alter vdd dc=1.32
ac lin 1 10e6 10e6
write tia_range_high_supply.raw v(outp) v(outn)
alter vdd dc=1.08
ac lin 1 10e6 10e6
write tia_range_low_supply.raw v(outp) v(outn)
.endc
.end
