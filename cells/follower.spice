.subckt follower ap an inp inn outp outn vctl range drive vicm vdd vss

* GATE COUPLING
* The follower gates are AC-coupled and biased four fifths of the way from vicm to vdd, well above ap,
* so X sits high enough for the sinks to be deep in saturation at 1.08 V. vicm is an NMOS V_GS, so
* the gate level tracks the follower's own V_GS over corners. 4 pF against about 0.3 pF of
* bootstrapped gate load keeps 93% of the swing, and the corner with the divider is near 230 kHz.
xccp ap gp cap_cmim w=51.6u l=51.6u    ; 4 pF
xccn an gn cap_cmim w=51.6u l=51.6u    ; matched
xrtp vdd gp vss rhigh w=0.5u l=30u b=1    ; 2 units
xrbp gp vicm vss rhigh w=0.5u l=30u b=7   ; 8 units
xrtn vdd gn vss rhigh w=0.5u l=30u b=1    ; matched to xrtp
xrbn gn vicm vss rhigh w=0.5u l=30u b=7    ; matched to xrbp

* FOLLOWERS
* Moderate inversion at minimum length. A wider or longer follower has more gm but loses more
* bandwidth to its own gate and drain capacitance than it gains.
xmf1 outp gp xp vss sg13_lv_nmos w=200u l=0.13u ng=40 as=39.5p ad=38p ps=225.8u pd=215.2u    ; about 14 mS at tt, 11 mS at ss_hot
xmf2 outn gn xn vss sg13_lv_nmos w=200u l=0.13u ng=40 as=39.5p ad=38p ps=225.8u pd=215.2u    ; matched to xmf1

* X-NODE SINKS
* Cascoded, because the kit's NMOS has an output resistance of only 2 to 3 kohm at 0.7 mA, and
* any conductance at X turns the X swing into an error current that rises as 1/f and bends the
* phase below 40 MHz. The cascode lifts the sink to about 100 kohm. 100 ohm of degeneration (70 mV)
* keeps the sink noise near 0.7/R_S while leaving the main device 0.15 V or more.
xms1 cp vctl sp vss sg13_lv_nmos w=240u l=0.5u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u    ; wide for a low V_DSsat under the cascode
xms2 cn vctl sn vss sg13_lv_nmos w=240u l=0.5u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u    ; matched to xms1
xmc1 xp vcas cp vss sg13_lv_nmos w=240u l=0.3u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u    ; weak inversion, low V_GS
xmc2 xn vcas cn vss sg13_lv_nmos w=240u l=0.3u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u    ; matched to xmc1
xrs1 sp vss vss rppd w=4u l=1.4u    ; 100 ohm
xrs2 sn vss vss rppd w=4u l=1.4u    ; matched

* CASCODE BIAS
* A quarter of the way from vicm to vdd, so it tracks V_GS over corners.
xrct vdd vcas vss rhigh w=0.5u l=30u b=2    ; 3 units
xrcb vcas vicm vss rhigh w=0.5u l=30u b=0   ; 1 unit
xccas vcas vss cap_cmim w=25.82u l=25.82u   ; 1 pF, holds the cascode gates

* FEEDBACK CAPACITORS
xc1p xp inp cap_cmim w=25.82u l=25.82u    ; C1 = 1.0 pF
xc1n xn inn cap_cmim w=25.82u l=25.82u    ; matched to xc1p
xc2p xp vss cap_cmim w=63.25u l=63.25u    ; C2 = 6.0 pF, G = 7 in range A
xc2n xn vss cap_cmim w=63.25u l=63.25u    ; matched to xc2p

* RANGE B CAPACITORS
* C2B is trimmed in simulation so that the range step is 12.0 dB with range A's parasitics.
xc2bp xp bp cap_cmim w=122u l=122u    ; about 22 pF
xc2bn xn bn cap_cmim w=122u l=122u    ; matched to xc2bp
xmb1 bp range vss vss sg13_lv_nmos w=100u l=0.13u ng=20 as=20.5p ad=19p ps=118.2u pd=107.6u    ; wide, so R_on C2B puts its zero well above bw_b
xmb2 bn range vss vss sg13_lv_nmos w=100u l=0.13u ng=20 as=20.5p ad=19p ps=118.2u pd=107.6u    ; matched to xmb1

* DUMMY ELECTRODE
* Matches the 1 pF feedthrough of the sense electrode, so drive current reaches both inputs as common mode.
xcdum drive inn cap_cmim w=25.82u l=25.82u    ; 1.0 pF, the electrode's value

* WIRE LOADS
* Estimates until the core is drawn: X-node routing plus MIM bottom-plate share.
cwxp xp vss 60f
cwxn xn vss 60f

.ends follower
