* Trapezoidal integration with at most 0.5 ns a step (50 points a cycle), because gear damps a
* high-Q resonator.
.option method=trap
.control
op

* SETTLE
* The settle run of the oscillator bench, saving V_DS and V_DSsat of the core, follower and sink
* devices, both halves.
save i(vkick) v(drive)
+ @n.xdut.xcore.xamp.xm1.nsg13_lv_nmos[vds] @n.xdut.xcore.xamp.xm1.nsg13_lv_nmos[vdss]
+ @n.xdut.xcore.xamp.xm2.nsg13_lv_nmos[vds] @n.xdut.xcore.xamp.xm2.nsg13_lv_nmos[vdss]
+ @n.xdut.xcore.xamp.xmc1.nsg13_lv_nmos[vds] @n.xdut.xcore.xamp.xmc1.nsg13_lv_nmos[vdss]
+ @n.xdut.xcore.xamp.xmc2.nsg13_lv_nmos[vds] @n.xdut.xcore.xamp.xmc2.nsg13_lv_nmos[vdss]
+ @n.xdut.xcore.xfol.xmf1.nsg13_lv_nmos[vds] @n.xdut.xcore.xfol.xmf1.nsg13_lv_nmos[vdss]
+ @n.xdut.xcore.xfol.xmf2.nsg13_lv_nmos[vds] @n.xdut.xcore.xfol.xmf2.nsg13_lv_nmos[vdss]
+ @n.xdut.xcore.xfol.xms1.nsg13_lv_nmos[vds] @n.xdut.xcore.xfol.xms1.nsg13_lv_nmos[vdss]
+ @n.xdut.xcore.xfol.xms2.nsg13_lv_nmos[vds] @n.xdut.xcore.xfol.xms2.nsg13_lv_nmos[vdss]
+ @n.xdut.xcore.xfol.xmc1.nsg13_lv_nmos[vds] @n.xdut.xcore.xfol.xmc1.nsg13_lv_nmos[vdss]
+ @n.xdut.xcore.xfol.xmc2.nsg13_lv_nmos[vds] @n.xdut.xcore.xfol.xmc2.nsg13_lv_nmos[vdss]
let vpulse = 10e-6*lm/kick_area
alter @vkick[pulse] = [ 0 $&vpulse $&tkick 0.1n 0.1n 1n 1 ]
tran 0.5n $&stop_settle 0 0.5n
let margin_xamp_xm1 = @n.xdut.xcore.xamp.xm1.nsg13_lv_nmos[vds] - @n.xdut.xcore.xamp.xm1.nsg13_lv_nmos[vdss]
let margin_xamp_xm2 = @n.xdut.xcore.xamp.xm2.nsg13_lv_nmos[vds] - @n.xdut.xcore.xamp.xm2.nsg13_lv_nmos[vdss]
let margin_xamp_xmc1 = @n.xdut.xcore.xamp.xmc1.nsg13_lv_nmos[vds] - @n.xdut.xcore.xamp.xmc1.nsg13_lv_nmos[vdss]
let margin_xamp_xmc2 = @n.xdut.xcore.xamp.xmc2.nsg13_lv_nmos[vds] - @n.xdut.xcore.xamp.xmc2.nsg13_lv_nmos[vdss]
let margin_xfol_xmf1 = @n.xdut.xcore.xfol.xmf1.nsg13_lv_nmos[vds] - @n.xdut.xcore.xfol.xmf1.nsg13_lv_nmos[vdss]
let margin_xfol_xmf2 = @n.xdut.xcore.xfol.xmf2.nsg13_lv_nmos[vds] - @n.xdut.xcore.xfol.xmf2.nsg13_lv_nmos[vdss]
let margin_xfol_xms1 = @n.xdut.xcore.xfol.xms1.nsg13_lv_nmos[vds] - @n.xdut.xcore.xfol.xms1.nsg13_lv_nmos[vdss]
let margin_xfol_xms2 = @n.xdut.xcore.xfol.xms2.nsg13_lv_nmos[vds] - @n.xdut.xcore.xfol.xms2.nsg13_lv_nmos[vdss]
let margin_xfol_xmc1 = @n.xdut.xcore.xfol.xmc1.nsg13_lv_nmos[vds] - @n.xdut.xcore.xfol.xmc1.nsg13_lv_nmos[vdss]
let margin_xfol_xmc2 = @n.xdut.xcore.xfol.xmc2.nsg13_lv_nmos[vds] - @n.xdut.xcore.xfol.xmc2.nsg13_lv_nmos[vdss]
write osc_swing.raw i(vkick) v(drive) margin_xamp_xm1 margin_xamp_xm2 margin_xamp_xmc1 margin_xamp_xmc2 margin_xfol_xmf1 margin_xfol_xmf2 margin_xfol_xms1 margin_xfol_xms2 margin_xfol_xmc1 margin_xfol_xmc2
.endc
