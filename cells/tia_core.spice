.subckt tia_core sense drive outp outn vicm vctl range vdd vss

xamp sense inn ap an vicm vdd vss core_amp
xfol ap an sense inn outp outn vctl range drive vicm vdd vss follower
xload outp outn vdd vss load

* WIRE LOADS
* Estimates until the core is drawn: input, amplifier-output and output routing.
cwsense sense vss 20f
cwinn inn vss 20f
cwap ap vss 15f
cwan an vss 15f
cwoutp outp vss 30f
cwoutn outn vss 30f
cwdrive drive vss 30f

.ends tia_core
