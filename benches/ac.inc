.control
op
let gm_follower_ms = 1e3*@n.xdut.xcore.xfol.xmf1.nsg13_lv_nmos[gm]
print gm_follower_ms
ac dec 100 1e6 3e9
write ac.raw v(outp) v(outn) v(xdut.xcore.xfol.gp) v(xdut.xcore.xfol.xp)
.endc
