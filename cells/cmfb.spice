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

* DC GAIN BOOST
* The constant-gm tail does not follow 0.3 vdd/R_D, so the pair must be unbalanced by 10 to 40%
* over corners. The cross-coupled load cuts the input error that this needs by (1 - a)/(1 + a).
* The cross-coupled devices see the other side through a low-pass near 1.5 MHz, so the boost acts
* only at DC. A direct cross-coupling slowed pa and took pm_cm_b at ff_cold to -14 degrees.
xmxa pa ga vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6 as=7.1p ad=5.7p ps=42.88u pd=32.28u    ; a = 0.75, three quarters of a diode load
xmxb pb gb vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6 as=7.1p ad=5.7p ps=42.88u pd=32.28u    ; matched to xmxa
xrfa pb ga vss rhigh w=0.5u l=36u b=0    ; about 100 kohm
xrfb pa gb vss rhigh w=0.5u l=36u b=0    ; matched
xcfa ga vdd cap_cmim w=25.82u l=25.82u   ; 1 pF
xcfb gb vdd cap_cmim w=25.82u l=25.82u   ; matched

* SINK MASTER
* 1/15 of a follower sink, with its degeneration made of 15 of the sink's own resistors in series,
* so the ratio holds at every corner and temperature and each sink carries 15 times the master
* current (0.75 mA at balance).
xmpo vctl pa vdd vdd sg13_lv_pmos w=70u l=0.5u ng=14 as=14.8p ad=13.3p ps=85.92u pd=75.32u    ; 1 + a times xmpa, so the master carries half the tail at balance
xmc vctl vctl sc vss sg13_lv_nmos w=22.4u l=0.35u ng=2 as=7.62p ad=4.26p ps=46.16u pd=23.16u    ; L of the sinks, W 1/15 of one
xccm vctl vss cap_cmim w=51.6u l=51.6u    ; 4 pF, dominant pole for the boosted loop gain
xrc_1 sc sc1 vss rppd w=4u l=0.5u    ; xrs1 of the follower, repeated
xrc_2 sc1 sc2 vss rppd w=4u l=0.5u
xrc_3 sc2 sc3 vss rppd w=4u l=0.5u
xrc_4 sc3 sc4 vss rppd w=4u l=0.5u
xrc_5 sc4 sc5 vss rppd w=4u l=0.5u
xrc_6 sc5 sc6 vss rppd w=4u l=0.5u
xrc_7 sc6 sc7 vss rppd w=4u l=0.5u
xrc_8 sc7 sc8 vss rppd w=4u l=0.5u
xrc_9 sc8 sc9 vss rppd w=4u l=0.5u
xrc_10 sc9 sc10 vss rppd w=4u l=0.5u
xrc_11 sc10 sc11 vss rppd w=4u l=0.5u
xrc_12 sc11 sc12 vss rppd w=4u l=0.5u
xrc_13 sc12 sc13 vss rppd w=4u l=0.5u
xrc_14 sc13 sc14 vss rppd w=4u l=0.5u
xrc_15 sc14 vss vss rppd w=4u l=0.5u

.ends cmfb
