.subckt follower ap an inp inn outp outn vctl range drive vicm vdd vss

* GATE COUPLING
* The follower gates are AC-coupled and biased about 0.82 of the way from vicm to vdd, well above ap,
* so X sits high enough for the sinks to be deep in saturation at 1.08 V. vicm is an NMOS V_GS, so
* the gate level tracks the follower's own V_GS over corners. The upper resistor is rppd and the
* lower one rhigh, so the ratio falls at the fast and hot corners (bcs rhigh and its -2300 ppm/K) and
* X comes down where the follower's own V_DS is short over a cycle, while ss_hot keeps its X for the
* sinks. 4 pF against about 0.3 pF of bootstrapped gate load keeps 93% of the swing.
xccp ap gp cap_cmim w=51.6u l=51.6u    ; 4 pF
xccn an gn cap_cmim w=51.6u l=51.6u    ; matched
xrtp vdd gp vss rppd w=0.5u l=121u b=9    ; 620 kohm, 4.6 times below xrbp at tt
xrbp gp vicm vss rhigh w=0.5u l=120u b=7   ; 8 units, 2.8 Mohm
xrtn vdd gn vss rppd w=0.5u l=121u b=9    ; matched to xrtp
xrbn gn vicm vss rhigh w=0.5u l=120u b=7    ; matched to xrbp

* FOLLOWERS
* Moderate inversion at minimum length. A wider or longer follower has more gm but loses more
* bandwidth to its own gate and drain capacitance than it gains.
xmf1 outp gp xp vss sg13_lv_nmos w=200u l=0.13u ng=40 as=39.5p ad=38p ps=225.8u pd=215.2u    ; about 14 mS at tt, 11 mS at ss_hot
xmf2 outn gn xn vss sg13_lv_nmos w=200u l=0.13u ng=40 as=39.5p ad=38p ps=225.8u pd=215.2u    ; matched to xmf1

* X-NODE SINKS
* Cascoded, because the kit's NMOS has an output resistance of only 2 to 3 kohm at 0.7 mA, and
* any conductance at X turns the X swing into an error current that rises as 1/f and bends the
* phase below 40 MHz. The cascode lifts the sink to about 100 kohm. The stack of follower, cascode,
* sink and degeneration is what limits headroom at 1.08 V and 125 C, so both sink devices run near
* weak inversion, where V_DSsat is smallest, and the degeneration is only 40 to 45 mV.
xms1 cp vctl sp vss sg13_lv_nmos w=336u l=0.35u ng=24 as=67.83p ad=63.84p ps=365.7u pd=345.1u    ; W/L 960, gate area of the first cut for the CMFB pole
xms2 cn vctl sn vss sg13_lv_nmos w=336u l=0.35u ng=24 as=67.83p ad=63.84p ps=365.7u pd=345.1u    ; matched to xms1
xmc1 xp vcas cp vss sg13_lv_nmos w=480u l=0.3u ng=48 as=97.2p ad=91.2p ps=539.4u pd=498.2u    ; weak inversion, its drain load is small against C2
xmc2 xn vcas cn vss sg13_lv_nmos w=480u l=0.3u ng=48 as=97.2p ad=91.2p ps=539.4u pd=498.2u    ; matched to xmc1
xrs1 sp vss vss rppd w=4u l=0.5u    ; 50 ohm with its contacts, noise_a allows it
xrs2 sn vss vss rppd w=4u l=0.5u    ; matched

* CASCODE BIAS
* Just under a fifth of the way from vicm to vdd, so it tracks V_GS over corners.
xrct vdd vcas vss rhigh w=0.5u l=120u b=3    ; 4 units, balances sink and cascode at ss_hot
xrcb vcas vicm vss rhigh w=0.5u l=110u b=0   ; 1 unit, short of 120u to split ss_hot room evenly
xccas vcas vss cap_cmim w=25.82u l=25.82u   ; 1 pF, holds the cascode gates

* MIM ARRAY
* Every capacitor of the core is a parallel group of one unit, 14.855 um square, so the drawn
* common-centroid array compares unit for unit. The unit is 0.3334 pF with its perimeter, which
* makes the three-unit C_dum 1.000 pF.

* FEEDBACK CAPACITORS
* C1 is 2 units (0.667 pF) and C2 12 units (4.000 pF), so G = 7 in range A.
xc1p_1 xp inp cap_cmim w=14.855u l=14.855u
xc1p_2 xp inp cap_cmim w=14.855u l=14.855u
xc1n_1 xn inn cap_cmim w=14.855u l=14.855u
xc1n_2 xn inn cap_cmim w=14.855u l=14.855u
xc2p_1 xp vss cap_cmim w=14.855u l=14.855u
xc2p_2 xp vss cap_cmim w=14.855u l=14.855u
xc2p_3 xp vss cap_cmim w=14.855u l=14.855u
xc2p_4 xp vss cap_cmim w=14.855u l=14.855u
xc2p_5 xp vss cap_cmim w=14.855u l=14.855u
xc2p_6 xp vss cap_cmim w=14.855u l=14.855u
xc2p_7 xp vss cap_cmim w=14.855u l=14.855u
xc2p_8 xp vss cap_cmim w=14.855u l=14.855u
xc2p_9 xp vss cap_cmim w=14.855u l=14.855u
xc2p_10 xp vss cap_cmim w=14.855u l=14.855u
xc2p_11 xp vss cap_cmim w=14.855u l=14.855u
xc2p_12 xp vss cap_cmim w=14.855u l=14.855u
xc2n_1 xn vss cap_cmim w=14.855u l=14.855u
xc2n_2 xn vss cap_cmim w=14.855u l=14.855u
xc2n_3 xn vss cap_cmim w=14.855u l=14.855u
xc2n_4 xn vss cap_cmim w=14.855u l=14.855u
xc2n_5 xn vss cap_cmim w=14.855u l=14.855u
xc2n_6 xn vss cap_cmim w=14.855u l=14.855u
xc2n_7 xn vss cap_cmim w=14.855u l=14.855u
xc2n_8 xn vss cap_cmim w=14.855u l=14.855u
xc2n_9 xn vss cap_cmim w=14.855u l=14.855u
xc2n_10 xn vss cap_cmim w=14.855u l=14.855u
xc2n_11 xn vss cap_cmim w=14.855u l=14.855u
xc2n_12 xn vss cap_cmim w=14.855u l=14.855u

* RANGE B CAPACITORS
* C2B is 47 units (15.667 pF), set on the extracted core for a range step near 12 dB.
xc2bp_1 xp bp cap_cmim w=14.855u l=14.855u
xc2bp_2 xp bp cap_cmim w=14.855u l=14.855u
xc2bp_3 xp bp cap_cmim w=14.855u l=14.855u
xc2bp_4 xp bp cap_cmim w=14.855u l=14.855u
xc2bp_5 xp bp cap_cmim w=14.855u l=14.855u
xc2bp_6 xp bp cap_cmim w=14.855u l=14.855u
xc2bp_7 xp bp cap_cmim w=14.855u l=14.855u
xc2bp_8 xp bp cap_cmim w=14.855u l=14.855u
xc2bp_9 xp bp cap_cmim w=14.855u l=14.855u
xc2bp_10 xp bp cap_cmim w=14.855u l=14.855u
xc2bp_11 xp bp cap_cmim w=14.855u l=14.855u
xc2bp_12 xp bp cap_cmim w=14.855u l=14.855u
xc2bp_13 xp bp cap_cmim w=14.855u l=14.855u
xc2bp_14 xp bp cap_cmim w=14.855u l=14.855u
xc2bp_15 xp bp cap_cmim w=14.855u l=14.855u
xc2bp_16 xp bp cap_cmim w=14.855u l=14.855u
xc2bp_17 xp bp cap_cmim w=14.855u l=14.855u
xc2bp_18 xp bp cap_cmim w=14.855u l=14.855u
xc2bp_19 xp bp cap_cmim w=14.855u l=14.855u
xc2bp_20 xp bp cap_cmim w=14.855u l=14.855u
xc2bp_21 xp bp cap_cmim w=14.855u l=14.855u
xc2bp_22 xp bp cap_cmim w=14.855u l=14.855u
xc2bp_23 xp bp cap_cmim w=14.855u l=14.855u
xc2bp_24 xp bp cap_cmim w=14.855u l=14.855u
xc2bp_25 xp bp cap_cmim w=14.855u l=14.855u
xc2bp_26 xp bp cap_cmim w=14.855u l=14.855u
xc2bp_27 xp bp cap_cmim w=14.855u l=14.855u
xc2bp_28 xp bp cap_cmim w=14.855u l=14.855u
xc2bp_29 xp bp cap_cmim w=14.855u l=14.855u
xc2bp_30 xp bp cap_cmim w=14.855u l=14.855u
xc2bp_31 xp bp cap_cmim w=14.855u l=14.855u
xc2bp_32 xp bp cap_cmim w=14.855u l=14.855u
xc2bp_33 xp bp cap_cmim w=14.855u l=14.855u
xc2bp_34 xp bp cap_cmim w=14.855u l=14.855u
xc2bp_35 xp bp cap_cmim w=14.855u l=14.855u
xc2bp_36 xp bp cap_cmim w=14.855u l=14.855u
xc2bp_37 xp bp cap_cmim w=14.855u l=14.855u
xc2bp_38 xp bp cap_cmim w=14.855u l=14.855u
xc2bp_39 xp bp cap_cmim w=14.855u l=14.855u
xc2bp_40 xp bp cap_cmim w=14.855u l=14.855u
xc2bp_41 xp bp cap_cmim w=14.855u l=14.855u
xc2bp_42 xp bp cap_cmim w=14.855u l=14.855u
xc2bp_43 xp bp cap_cmim w=14.855u l=14.855u
xc2bp_44 xp bp cap_cmim w=14.855u l=14.855u
xc2bp_45 xp bp cap_cmim w=14.855u l=14.855u
xc2bp_46 xp bp cap_cmim w=14.855u l=14.855u
xc2bp_47 xp bp cap_cmim w=14.855u l=14.855u
xc2bn_1 xn bn cap_cmim w=14.855u l=14.855u
xc2bn_2 xn bn cap_cmim w=14.855u l=14.855u
xc2bn_3 xn bn cap_cmim w=14.855u l=14.855u
xc2bn_4 xn bn cap_cmim w=14.855u l=14.855u
xc2bn_5 xn bn cap_cmim w=14.855u l=14.855u
xc2bn_6 xn bn cap_cmim w=14.855u l=14.855u
xc2bn_7 xn bn cap_cmim w=14.855u l=14.855u
xc2bn_8 xn bn cap_cmim w=14.855u l=14.855u
xc2bn_9 xn bn cap_cmim w=14.855u l=14.855u
xc2bn_10 xn bn cap_cmim w=14.855u l=14.855u
xc2bn_11 xn bn cap_cmim w=14.855u l=14.855u
xc2bn_12 xn bn cap_cmim w=14.855u l=14.855u
xc2bn_13 xn bn cap_cmim w=14.855u l=14.855u
xc2bn_14 xn bn cap_cmim w=14.855u l=14.855u
xc2bn_15 xn bn cap_cmim w=14.855u l=14.855u
xc2bn_16 xn bn cap_cmim w=14.855u l=14.855u
xc2bn_17 xn bn cap_cmim w=14.855u l=14.855u
xc2bn_18 xn bn cap_cmim w=14.855u l=14.855u
xc2bn_19 xn bn cap_cmim w=14.855u l=14.855u
xc2bn_20 xn bn cap_cmim w=14.855u l=14.855u
xc2bn_21 xn bn cap_cmim w=14.855u l=14.855u
xc2bn_22 xn bn cap_cmim w=14.855u l=14.855u
xc2bn_23 xn bn cap_cmim w=14.855u l=14.855u
xc2bn_24 xn bn cap_cmim w=14.855u l=14.855u
xc2bn_25 xn bn cap_cmim w=14.855u l=14.855u
xc2bn_26 xn bn cap_cmim w=14.855u l=14.855u
xc2bn_27 xn bn cap_cmim w=14.855u l=14.855u
xc2bn_28 xn bn cap_cmim w=14.855u l=14.855u
xc2bn_29 xn bn cap_cmim w=14.855u l=14.855u
xc2bn_30 xn bn cap_cmim w=14.855u l=14.855u
xc2bn_31 xn bn cap_cmim w=14.855u l=14.855u
xc2bn_32 xn bn cap_cmim w=14.855u l=14.855u
xc2bn_33 xn bn cap_cmim w=14.855u l=14.855u
xc2bn_34 xn bn cap_cmim w=14.855u l=14.855u
xc2bn_35 xn bn cap_cmim w=14.855u l=14.855u
xc2bn_36 xn bn cap_cmim w=14.855u l=14.855u
xc2bn_37 xn bn cap_cmim w=14.855u l=14.855u
xc2bn_38 xn bn cap_cmim w=14.855u l=14.855u
xc2bn_39 xn bn cap_cmim w=14.855u l=14.855u
xc2bn_40 xn bn cap_cmim w=14.855u l=14.855u
xc2bn_41 xn bn cap_cmim w=14.855u l=14.855u
xc2bn_42 xn bn cap_cmim w=14.855u l=14.855u
xc2bn_43 xn bn cap_cmim w=14.855u l=14.855u
xc2bn_44 xn bn cap_cmim w=14.855u l=14.855u
xc2bn_45 xn bn cap_cmim w=14.855u l=14.855u
xc2bn_46 xn bn cap_cmim w=14.855u l=14.855u
xc2bn_47 xn bn cap_cmim w=14.855u l=14.855u
xmb1 bp range vss vss sg13_lv_nmos w=100u l=0.13u ng=20 as=20.5p ad=19p ps=118.2u pd=107.6u    ; wide, so R_on C2B puts its zero well above bw_b
xmb2 bn range vss vss sg13_lv_nmos w=100u l=0.13u ng=20 as=20.5p ad=19p ps=118.2u pd=107.6u    ; matched to xmb1

* DUMMY ELECTRODE
* Matches the 1 pF feedthrough of the sense electrode, so drive current reaches both inputs as common mode.
xcdum_1 drive inn cap_cmim w=14.855u l=14.855u
xcdum_2 drive inn cap_cmim w=14.855u l=14.855u
xcdum_3 drive inn cap_cmim w=14.855u l=14.855u

* CANCELLATION OFFSET
* One ninth of C_dum beside it, so the cancellation is exact at the thin MIM corner (bcs) and
* over-cancels by up to 22% at the thick one. Under-cancelled, the residual feedthrough loop can
* oscillate in range B; over-cancelled it only costs loop gain.
xcoffset drive inn cap_cmim w=7.3u l=7.3u    ; 0.081 pF

.ends follower
