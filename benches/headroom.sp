headroom: V_DS - V_DSsat of every saturated device, idle, range A
.param range_level=0
.include cells/esscat.spice
.include benches/tia_fixture.inc
.control
op
let margins = vector(0)
foreach device xcore.xamp.xm1 xcore.xamp.xmc1 xcore.xfol.xmf1 xcore.xfol.xms1 xcore.xfol.xmc1 xcmfb.xma xcmfb.xmb xcmfb.xmt xcmfb.xmc
  let vds = @n.xdut.{$device}.nsg13_lv_nmos[vds]
  let vdss = @n.xdut.{$device}.nsg13_lv_nmos[vdss]
  let margin = vds - vdss
  echo "$device: vds $&vds vdsat $&vdss margin $&margin"
end
print v(xdut.xcore.ap) v(xdut.xcore.xfol.xp) v(xdut.xcore.xfol.cp) v(xdut.xcore.xfol.vcas) v(outp) v(xdut.vctl) v(xdut.vicm) v(xdut.vocm)
.endc
.end
