.subckt esscat sense drive outp outn range vdd vss

xcore sense drive outp outn vicm vctl range vdd vss tia_core
xcmfb outp outn vocm ibias_cmfb vctl vdd vss cmfb
xdrv outp outn drive range ibias_drv vdd vss driver
xbias ibias_cmfb ibias_drv vicm vocm vdd vss bias

.ends esscat
