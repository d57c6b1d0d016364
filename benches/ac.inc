.control
op

* LOOP OPEN
* Every node is written, because the follower gate and X are named differently in the flat
* extracted core and in the schematic.
ac dec 100 1e6 3e9
write ac.raw all

* LOOP CLOSED THROUGH THE ELECTRODE
* With the bench capacitor gone the drive pin is live, so the residual feedthrough loop acts.
alter cbench 1e-18
ac dec 100 1e6 3e9
write ac_loop.raw v(outp) v(outn)
.endc
