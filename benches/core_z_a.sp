core_z_a: transimpedance of tia_core alone, range A
* The core takes vicm from the bias block and vctl from the CMFB, both as schematics. The drive pin
* is held by a source, so the electrode and C_dum each load their input with 1 pF to AC ground.
.param range_level=0
.include cells/cmfb.spice
.include cells/bias.spice
vdd vdd 0 {vdd}
vrange range 0 {range_level*vdd}
vdrive drive 0 {0.9*vdd}
iin 0 sense dc 0 ac 1
celectrode sense drive 1p
xcore sense drive outp outn vicm vctl range vdd 0 tia_core
xcmfb outp outn vocm ibias_cmfb vctl vdd 0 cmfb
xbias ibias_cmfb ibias_drv vicm vocm vdd 0 bias
xreceiver ibias_drv ibias_drv 0 0 sg13_lv_nmos w=25u l=0.5u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u
coutp outp 0 200f
coutn outn 0 200f
.control
op
ac dec 20 1e6 1e8
let z_db = db(v(outp) - v(outn))
meas ac z_10m_dbohm find z_db at=10e6
.endc
.end
