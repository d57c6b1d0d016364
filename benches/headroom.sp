headroom: V_DS - V_DSsat of every saturated device, idle, range A
.param range_level=0 cbench=10n
.include cells/esscat.spice
.include benches/tia_fixture.inc
.control
op
let gm_follower_ms = 1e3*@n.xdut.xcore.xfol.xmf1.nsg13_lv_nmos[gm]
print gm_follower_ms
let smallest = 10

* NMOS
foreach device xcore.xamp.xm1 xcore.xamp.xm2 xcore.xamp.xmc1 xcore.xamp.xmc2 xcore.xfol.xmf1 xcore.xfol.xmf2 xcore.xfol.xms1 xcore.xfol.xms2 xcore.xfol.xmc1 xcore.xfol.xmc2 xcmfb.xmt xcmfb.xma xcmfb.xmb xcmfb.xmc xdrv.xtail_pre xdrv.xtail_out xdrv.xin_p xdrv.xin_n xdrv.xcascode_p xdrv.xcascode_n xdrv.xout_drive xdrv.xout_dummy xbias.xm2 xbias.xmr
  let margin = @n.xdut.{$device}.nsg13_lv_nmos[vds] - @n.xdut.{$device}.nsg13_lv_nmos[vdss]
  echo "$device margin $&margin"
  if margin < smallest
    let smallest = margin
  end
end

* PMOS
foreach device xcmfb.xmpo xbias.xm4 xbias.xmc xbias.xmd
  let margin = abs(@n.xdut.{$device}.nsg13_lv_pmos[vds]) - abs(@n.xdut.{$device}.nsg13_lv_pmos[vdss])
  echo "$device margin $&margin"
  if margin < smallest
    let smallest = margin
  end
end

let margin_mv = 1e3*smallest
print margin_mv
.endc
.end
