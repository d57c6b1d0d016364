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
foreach device xcore.xamp.xm1 xcore.xamp.xm2 xcore.xamp.xmc1 xcore.xamp.xmc2 xcore.xfol.xmf1 xcore.xfol.xmf2 xcore.xfol.xms1 xcore.xfol.xms2 xcore.xfol.xmc1 xcore.xfol.xmc2 xcmfb.xmt xcmfb.xma xcmfb.xmb xcmfb.xmc xdrv.xnbias xdrv.xota_out xdrv.xmaster xdrv.xin1_p xdrv.xin1_n xdrv.xtail1_p xdrv.xtail1_n xdrv.xin2_p xdrv.xin2_n xdrv.xtail2_p xdrv.xtail2_n xdrv.xin3_p xdrv.xin3_n xdrv.xtail3_p xdrv.xtail3_n xdrv.xin4_p xdrv.xin4_n xdrv.xtail4_p xdrv.xtail4_n xdrv.xreplica_sink xdrv.xstage_level xdrv.xout_drive xdrv.xout_dummy xdrv.xtail_out xbias.xm2 xbias.xm2_cascode xbias.xpbias_sink xbias.xmr
  let margin = @n.xdut.{$device}.nsg13_lv_nmos[vds] - @n.xdut.{$device}.nsg13_lv_nmos[vdss]
  echo "$device margin $&margin"
  if margin < smallest
    let smallest = margin
  end
end

* PMOS
foreach device xcmfb.xmpo xbias.xm4 xbias.xm4_cascode xbias.xmc xbias.xmc_cascode xbias.xmd xbias.xmd_cascode xbias.xnbias_feed xbias.xpbias_feed xdrv.xota_tail xdrv.xota_sense xdrv.xota_fraction xdrv.xplevel xdrv.xload1_p xdrv.xload1_n xdrv.xload2_p xdrv.xload2_n xdrv.xload3_p xdrv.xload3_n xdrv.xload4_p xdrv.xload4_n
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
