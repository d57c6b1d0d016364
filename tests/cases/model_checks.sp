fitted model: TIA response, noise and limiting, driver limiting
* n1 sits in the TIA fixture, range A, with a 100 uA sine on top of the 1 A ac input.
* n2 has its outputs forced 40 mV apart at 40 MHz and 1 pF on its drive pin, which with its
* own 1 pF dummy electrode makes the 2 pF of the driver bench.
.model fit esscat_model z_a=2000 fn_a=500e6 qn_a=0.8 fp_a=2e9 in_a=4e-12 vsw_a=0.2 knee_a=3 rin_a=80
+ rin_b=80 vocm=0.84 gd_a=2 fl_a=3e6 fh_a=120e6 fx_a=1e9 vlim=0.03 rdrv=160 vdrive=1.17
vdd vdd 0 1.2
vrange range 0 0
iin 0 sense dc 0 ac 1 sin(0 100u 40meg)
celectrode sense drive 1p
cbench drive 0 10n
n1 sense drive outp outn range vdd 0 fit
coutp outp 0 200f
coutn outn 0 200f

n2 sense2 drive2 outp2 outn2 range vdd 0 fit
vforcep outp2 0 dc 0.84 sin(0.84 20m 40meg)
vforcen outn2 0 dc 0.84 sin(0.84 -20m 40meg)
cload drive2 0 1p

.control
ac dec 100 1e6 3e9
write model_ac.raw v(outp) v(outn)
noise v(outp,outn) iin lin 1 40e6 40e6
setplot noise1
write model_noise.raw inoise_spectrum
tran 0.05n 1u 0 0.05n
write model_tran.raw v(outp) v(outn) v(drive2)
.endc
.end
