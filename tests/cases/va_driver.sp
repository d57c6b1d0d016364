Verilog-A model: driver gain and limited drive
* The TIA outputs are forced, so the driver sees v(outp, outn) alone. Apart from the model's own
* dummy electrode the drive pin is open. The sine is 1 V differential at 40 MHz.
.include va_params.inc
vdd vdd 0 1.2
vrange range 0 0
vsense sense 0 dc 0
voutp outp 0 dc 0.8 ac 0.5 sin(0.8 0.5 40e6)
voutn outn 0 dc 0.8 ac 0.5 180 sin(0.8 -0.5 40e6)
ndut sense drive outp outn range vdd 0 esscat_test
.option method=trap
.control
ac dec 100 1e5 1e9
write driver_ac_a.raw v(drive) v(outp) v(outn)
tran 20p 1.5u 0 20p
write driver_tran_a.raw v(drive)

alter vrange dc=1.2
ac dec 100 1e5 1e9
write driver_ac_b.raw v(drive) v(outp) v(outn)
tran 20p 1.5u 0 20p
write driver_tran_b.raw v(drive)
.endc
.end
