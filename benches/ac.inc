.control
op

* LOOP OPEN
* The follower gate and X are read by their names in the flat extracted core.
ac dec 100 1e6 3e9
write ac.raw v(outp) v(outn) v(xdut.xcore.xfol_gp) v(xdut.xcore.xfol_xp)

* LOOP CLOSED THROUGH THE ELECTRODE
* With the bench capacitor gone the drive pin is live, so the residual feedthrough loop acts.
alter cbench 1e-18
ac dec 100 1e6 3e9
write ac_loop.raw v(outp) v(outn)
.endc
