* LOOP PROBES
* The blocks of esscat and tia_core are placed one by one so that Tian probes can break three loops:
* the capacitive loop at both follower inputs (ap and an) at once, the common-mode loop at vctl,
* and the residual feedthrough loop at the drive pin. The probes break nets inside the drawn core,
* so this bench runs on the core's schematic, with wire-load estimates on the nets it can reach
* in place of its layout. The X nodes carry at least 4 pF of C2, so their 60 fF estimate is left out.
.include cells/core_amp.spice
.include cells/follower.spice
.include cells/load.spice
vdd vdd 0 {vdd}
vrange range_in 0 {range_level*vdd}
rrange range_in range 1k
celectrode sense drive_load {electrode}
coutp outp 0 200f
coutn outn 0 200f

xamp sense inn ap an vicm vdd 0 core_amp
xfol ap_load an_load sense inn outp outn vctl_load range drive_load vicm vdd 0 follower
xload outp outn vdd 0 load
cwsense sense 0 20f
cwinn inn 0 20f
cwap ap 0 15f
cwan an 0 15f
cwoutp outp 0 30f
cwoutn outn 0 30f
cwdrive drive_load 0 30f

xcmfb outp outn vocm ibias_cmfb vctl vdd 0 cmfb
xdrv outp outn drive range ibias_drv vdd 0 driver
xbias ibias_cmfb ibias_drv vicm vocm vdd 0 bias

vcap_p ap_load ap dc 0 ac 0
icap_p 0 ap dc 0 ac 0
vcap_n an_load an dc 0 ac 0
icap_n 0 an dc 0 ac 0
vcm vctl_load vctl dc 0 ac 0
icm 0 vctl dc 0 ac 0
vfeed drive_load drive dc 0 ac 0
ifeed 0 drive dc 0 ac 0

.control
op

* CAPACITIVE LOOP
* Both halves are driven at once, in antiphase for the differential mode and in phase for the
* common mode, because the driver couples the two halves through C0 and C_dum.
alter vcap_p acmag=1
alter vcap_n acmag=1
alter vcap_n acphase=180
ac dec 50 1e4 1e10
write dm_v.raw v(ap) v(an) i(vcap_p) i(vcap_n)
alter vcap_n acphase=0
ac dec 50 1e4 1e10
write cmode_v.raw v(ap) v(an) i(vcap_p) i(vcap_n)
alter vcap_p acmag=0
alter vcap_n acmag=0
alter icap_p acmag=1
alter icap_n acmag=1
alter icap_n acphase=180
ac dec 50 1e4 1e10
write dm_i.raw v(ap) v(an) i(vcap_p) i(vcap_n)
alter icap_n acphase=0
ac dec 50 1e4 1e10
write cmode_i.raw v(ap) v(an) i(vcap_p) i(vcap_n)
alter icap_p acmag=0
alter icap_n acmag=0

* COMMON-MODE AND FEEDTHROUGH LOOPS
foreach loop cm feed
  alter v$loop acmag=1
  ac dec 50 1e4 1e10
  write {$loop}_v.raw v(vctl) i(vcm) v(drive) i(vfeed)
  alter v$loop acmag=0
  alter i$loop acmag=1
  ac dec 50 1e4 1e10
  write {$loop}_i.raw v(vctl) i(vcm) v(drive) i(vfeed)
  alter i$loop acmag=0
end
.endc
