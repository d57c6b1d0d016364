.control
op

* LOOP OPEN
ac dec 100 1e6 3e9
write ac.raw v(outp) v(outn) v(xdut.xcore.xfol.gp) v(xdut.xcore.xfol.xp)

* LOOP CLOSED THROUGH THE ELECTRODE
* With the bench capacitor gone the drive pin is live, so the residual feedthrough loop acts.
alter cbench 1e-18
ac dec 100 1e6 3e9
write ac_loop.raw v(outp) v(outn)
.endc
