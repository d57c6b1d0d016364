.subckt cmfb outp outn vocm ibias_cmfb vctl vdd vss

* COMMON-MODE SENSE
* 20 kohm per side costs under 3% of the differential gain.
xrs1 outp cm vss rppd w=1u l=19u b=3    ; 20 kohm
xrs2 outn cm vss rppd w=1u l=19u b=3    ; matched
xcf1 outp cm cap_cmim w=2.6u l=2.6u    ; 10 fF feed-forward, cancels the sense pole at cm
xcf2 outn cm cap_cmim w=2.6u l=2.6u    ; matched

* TAIL
xmd ibias_cmfb ibias_cmfb vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; takes 20 uA
xmt tail ibias_cmfb vss vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u      ; 5x, 100 uA, wide for V_DSsat at ss_cold

* ERROR PAIR
* The pair works in current mode. With vocm at 0.7 vdd and vdd at 1.08 V there is no room for
* a voltage output at the sink-gate level, so the cm side's current is mirrored into the sink master.
xma pa cm tail vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u    ; narrow, so V_GS keeps the tail low
xmb pb vocm tail vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u    ; matched to xma
xmpa pa pa vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u    ; wide, so its V_SG leaves xma room at 1.08 V
xmpb pb pb vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u    ; balances xmpa

* SINK MASTER
* 1/15 of a follower sink, with its degeneration scaled to match, so each sink carries 15 times
* the cm-side current (0.75 mA at balance).
xmpo vctl pa vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u    ; copies the cm side 1:1
xmc vctl vctl sc vss sg13_lv_nmos w=22.4u l=0.35u ng=2 as=7.62p ad=4.26p ps=46.16u pd=23.16u    ; L of the sinks, W 1/15 of one
xrc sc vss vss rppd w=1u l=3.8u    ; 1.05 kohm, 15 times a sink's R_S

.ends cmfb
