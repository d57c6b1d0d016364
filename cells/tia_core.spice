.subckt tia_core sense drive outp outn vicm vctl range vdd vss

xamp sense inn ap an vicm vdd vss core_amp
xfol ap an sense inn outp outn vctl range drive vicm vdd vss follower
xload outp outn vdd vss load

.ends tia_core
