.control
op
let gm_follower_ms = 1e3*@n.xdut.xcore.xfol.xmf1.nsg13_lv_nmos[gm]
print gm_follower_ms

* LOOP OPEN
ac dec 100 1e6 3e9
write ac.raw v(outp) v(outn) v(xdut.xcore.xfol.gp) v(xdut.xcore.xfol.xp)

* LOOP CLOSED THROUGH THE ELECTRODE
* With the bench capacitor gone the drive pin is live, so the residual feedthrough loop acts.
alter cbench 1e-18
ac dec 100 1e6 3e9
write ac_loop.raw v(outp) v(outn)
.endc
