.subckt driver outp outn drive range ibias_drv vdd vss

* BIAS INPUT
xdiode ibias_drv ibias_drv vss vss sg13_lv_nmos w=80u l=2u ng=8 as=17.6p ad=15.2p ps=100.4u pd=83.8u ; 50 uA from the bias cell, master of the stage tails; 2 um so the tails' current holds over supply
xnbias pbias ibias_drv vss vss sg13_lv_nmos w=16u l=2u ng=2 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; 10 uA into the PMOS diode
xpbias pbias pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; diode, 10 uA
xota_tail ota_source pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; 10 uA

* SUPPLY FRACTION
* Ten equal units, nine to vdd and one to vss, put the reference at 0.1 vdd at every resistor corner.
xr_fraction_1 vdd fraction_1 vss rppd w=1u l=7.46u b=0 ; 2 kohm unit
xr_fraction_2 fraction_1 fraction_2 vss rppd w=1u l=7.46u b=0
xr_fraction_3 fraction_2 fraction_3 vss rppd w=1u l=7.46u b=0
xr_fraction_4 fraction_3 fraction_4 vss rppd w=1u l=7.46u b=0
xr_fraction_5 fraction_4 fraction_5 vss rppd w=1u l=7.46u b=0
xr_fraction_6 fraction_5 fraction_6 vss rppd w=1u l=7.46u b=0
xr_fraction_7 fraction_6 fraction_7 vss rppd w=1u l=7.46u b=0
xr_fraction_8 fraction_7 fraction_8 vss rppd w=1u l=7.46u b=0
xr_fraction_9 fraction_8 fraction vss rppd w=1u l=7.46u b=0
xr_fraction_10 fraction vss vss rppd w=1u l=7.46u b=0

* AMPLITUDE REFERENCE
* The OTA holds the master's degeneration at 0.1 vdd, and the output-pair tail shares its gate at the
* same current density, so the limited drive is a fraction of vdd times R_drive over R_tail. PMOS
* inputs, because the inputs sit at 0.1 vdd.
xota_sense tail_gate master_source ota_source vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xota_fraction ota_mirror fraction ota_source vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xota_diode ota_mirror ota_mirror vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xota_out tail_gate ota_mirror vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xc_tail_gate tail_gate vss cap_cmim w=36.515u l=36.515u ; 2 pF, dominant pole of the reference loop
xmaster master_drain tail_gate master_source vss sg13_lv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u ; 50 uA, density of xtail_out
xr_master master_source vss vss rppd w=1u l=9u b=0 ; 2.4 kohm
xpmaster master_drain master_drain vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; diode, mirrors the master current to the output-pair level

* OUTPUT-PAIR LEVEL
* The output pair's gates sit at the master current times 2.9 R_master above one V_GS, 0.29 vdd, which
* splits the room between the output tail and the pair at 1.08 V.
xplevel level master_drain vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; 1:1 with xpmaster
xlevel level level level_source vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
xr_level level_source vss vss rppd w=1u l=26.69u b=0 ; 7 kohm

* STAGE LEVEL
* A load replica puts replica_source at vdd - V_SG - 1.3 kohm times 40 uA, and the stage gates are biased
* from one V_GS above it, so the input devices' V_DS is that drop plus a V_GS difference at every supply
* (0.2 to 0.3 V) and the tails take what the supply adds. The stage gains then do not follow vdd.
xpreplica replica_drain replica_drain vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=4.3p ad=3.04p ps=25.76u pd=17.52u ; 40 uA at the loads' density
xr_replica replica_drain replica_source vss rppd w=1u l=4.77u b=0 ; 1.3 kohm
xreplica_sink replica_source ibias_drv vss vss sg13_lv_nmos w=72u l=2u ng=8 as=15.84p ad=13.68p ps=90.72u pd=75.36u ; 45 uA, the replica and the level diode
xr_level_up vdd level_stage vss rhigh w=0.5u l=22u b=0 ; 60 kohm, about 5 uA; no saturation voltage to leave at 1.08 V
xstage_level level_stage level_stage replica_source vss sg13_lv_nmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u ; a twentieth of the input devices' current density, so their sources sit a V_GS difference below replica_source

* STAGE 1
* Each stage is a pair at the bias cell's own density, so g_m follows 1/R_B. The degeneration is rppd
* and rhigh in series: with rppd alone the stage gains 8% more cold than hot, with rhigh alone 6% less,
* because g_m/I and the 0.13 um devices' output resistance fall when hot. The PMOS loads take their
* gates from the centre of R_L, so the load carries no DC drop.
xc_in_p outp g1p cap_cmim w=25.82u l=25.82u ; 1 pF
xc_in_n outn g1n cap_cmim w=25.82u l=25.82u ; matched
xr_in_p g1p level_stage vss rppd w=1u l=57.5u b=0 ; 15 kohm, a high-pass at 10.6 MHz driven by R_D: 15 degrees of lead at 40 MHz
xr_in_n g1n level_stage vss rppd w=1u l=57.5u b=0 ; matched
xin1_p d1p g1p s1p vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u ; 2.5 um fingers at 10 uA/um, as the bias cell's xm1
xin1_n d1n g1n s1n vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u ; matched
xr_s1a s1p s1m vss rppd w=1u l=1.85u b=0 ; 0.54 kohm
xr_s1b s1m s1n vss rhigh w=0.9u l=1.19u b=0 ; 2.15 kohm
xtail1_p s1p ibias_drv vss vss sg13_lv_nmos w=160u l=2u ng=16 as=32.2p ad=30.4p ps=184.6u pd=172.2u ; 100 uA, 2 um long so the current holds as vdd moves the tail's V_DS
xtail1_n s1n ibias_drv vss vss sg13_lv_nmos w=160u l=2u ng=16 as=32.2p ad=30.4p ps=184.6u pd=172.2u ; matched
xload1_p d1p cm1 vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u ; wide, so its V_SG leaves the input device room
xload1_n d1n cm1 vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u ; matched
xr_l1p d1p cm1 vss rppd w=1u l=53.615u b=0 ; 14 kohm a side
xr_l1n cm1 d1n vss rppd w=1u l=53.615u b=0 ; matched

* STAGE 2
* Stages 2 to 4 repeat stage 1. Their gate resistors of 294 kohm put the coupling high-pass near
* 0.5 MHz, where the rhigh corner spread no longer moves the phase at 40 MHz.
xc_c2_p d1p g2p cap_cmim w=25.82u l=25.82u
xc_c2_n d1n g2n cap_cmim w=25.82u l=25.82u
xr_b2_p g2p level_stage vss rhigh w=0.5u l=36u b=2
xr_b2_n g2n level_stage vss rhigh w=0.5u l=36u b=2
xin2_p d2p g2p s2p vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xin2_n d2n g2n s2n vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xr_s2a s2p s2m vss rppd w=1u l=1.85u b=0
xr_s2b s2m s2n vss rhigh w=0.9u l=1.19u b=0
xtail2_p s2p ibias_drv vss vss sg13_lv_nmos w=160u l=2u ng=16 as=32.2p ad=30.4p ps=184.6u pd=172.2u
xtail2_n s2n ibias_drv vss vss sg13_lv_nmos w=160u l=2u ng=16 as=32.2p ad=30.4p ps=184.6u pd=172.2u
xload2_p d2p cm2 vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xload2_n d2n cm2 vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xr_l2p d2p cm2 vss rppd w=1u l=53.615u b=0
xr_l2n cm2 d2n vss rppd w=1u l=53.615u b=0

* STAGE 3
xc_c3_p d2p g3p cap_cmim w=25.82u l=25.82u
xc_c3_n d2n g3n cap_cmim w=25.82u l=25.82u
xr_b3_p g3p level_stage vss rhigh w=0.5u l=36u b=2
xr_b3_n g3n level_stage vss rhigh w=0.5u l=36u b=2
xin3_p d3p g3p s3p vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xin3_n d3n g3n s3n vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xr_s3a s3p s3m vss rppd w=1u l=1.85u b=0
xr_s3b s3m s3n vss rhigh w=0.9u l=1.19u b=0
xtail3_p s3p ibias_drv vss vss sg13_lv_nmos w=160u l=2u ng=16 as=32.2p ad=30.4p ps=184.6u pd=172.2u
xtail3_n s3n ibias_drv vss vss sg13_lv_nmos w=160u l=2u ng=16 as=32.2p ad=30.4p ps=184.6u pd=172.2u
xload3_p d3p cm3 vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xload3_n d3n cm3 vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xr_l3p d3p cm3 vss rppd w=1u l=53.615u b=0
xr_l3n cm3 d3n vss rppd w=1u l=53.615u b=0

* STAGE 4
xc_c4_p d3p g4p cap_cmim w=25.82u l=25.82u
xc_c4_n d3n g4n cap_cmim w=25.82u l=25.82u
xr_b4_p g4p level_stage vss rhigh w=0.5u l=36u b=2
xr_b4_n g4n level_stage vss rhigh w=0.5u l=36u b=2
xin4_p d4p g4p s4p vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xin4_n d4n g4n s4n vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xr_s4a s4p s4m vss rppd w=1u l=1.85u b=0
xr_s4b s4m s4n vss rhigh w=0.9u l=1.19u b=0
xtail4_p s4p ibias_drv vss vss sg13_lv_nmos w=160u l=2u ng=16 as=32.2p ad=30.4p ps=184.6u pd=172.2u
xtail4_n s4n ibias_drv vss vss sg13_lv_nmos w=160u l=2u ng=16 as=32.2p ad=30.4p ps=184.6u pd=172.2u
xload4_p d4p cm4 vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xload4_n d4n cm4 vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xr_l4p d4p cm4 vss rppd w=1u l=53.615u b=0
xr_l4n cm4 d4n vss rppd w=1u l=53.615u b=0

* RANGE B SHAPING
* Range high closes NMOS switches that add a high-pass at the gates of stages 1 to 3, for lead at the
* slow corners, and 2 kohm across each of those stages' degeneration, which wins back the gain the
* high-passes take. The high-pass corners sit near 10 to 30 MHz, set by the 1 pF couplings against 8 kohm
* and the source resistance: the slow corners need 40 to 55 degrees of lead beyond range A, which corners
* five times away from 40 MHz cannot give. The switched nodes have about 1 Mohm to vss so that they keep a DC level
* with the switch off.
xr_hp1_p g1p hp1_p vss rppd w=1u l=30.54u b=0 ; 8 kohm
xc_hp1_p hp1_p hp1_switch_p cap_cmim w=57.735u l=57.735u ; 5 pF, a short at 40 MHz against 8 kohm
xsw_hp1_p hp1_switch_p range vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; about 100 ohm on, small against 8 kohm; off at range low
xr_hp1_switch_p hp1_switch_p vss vss rhigh w=0.5u l=36u b=9 ; about 1 Mohm
xr_hp1_n g1n hp1_n vss rppd w=1u l=30.54u b=0
xc_hp1_n hp1_n hp1_switch_n cap_cmim w=57.735u l=57.735u
xsw_hp1_n hp1_switch_n range vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xr_hp1_switch_n hp1_switch_n vss vss rhigh w=0.5u l=36u b=9
xr_hp2_p g2p hp2_p vss rppd w=1u l=20.925u b=0
xc_hp2_p hp2_p hp2_switch_p cap_cmim w=57.735u l=57.735u
xsw_hp2_p hp2_switch_p range vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xr_hp2_switch_p hp2_switch_p vss vss rhigh w=0.5u l=36u b=9
xr_hp2_n g2n hp2_n vss rppd w=1u l=20.925u b=0
xc_hp2_n hp2_n hp2_switch_n cap_cmim w=57.735u l=57.735u
xsw_hp2_n hp2_switch_n range vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xr_hp2_switch_n hp2_switch_n vss vss rhigh w=0.5u l=36u b=9
xr_hp3_p g3p hp3_p vss rppd w=1u l=30.54u b=0
xc_hp3_p hp3_p hp3_switch_p cap_cmim w=57.735u l=57.735u
xsw_hp3_p hp3_switch_p range vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xr_hp3_switch_p hp3_switch_p vss vss rhigh w=0.5u l=36u b=9
xr_hp3_n g3n hp3_n vss rppd w=1u l=30.54u b=0
xc_hp3_n hp3_n hp3_switch_n cap_cmim w=57.735u l=57.735u
xsw_hp3_n hp3_switch_n range vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xr_hp3_switch_n hp3_switch_n vss vss rhigh w=0.5u l=36u b=9
xsw_gain1_p s1p range gain1_p vss sg13_lv_nmos w=60u l=0.13u ng=12 as=14.3p ad=13.1p ps=89.7u pd=80.6u ; tens of ohms on, small against the 2 kohm shunt
xsw_gain1_n s1n range gain1_n vss sg13_lv_nmos w=60u l=0.13u ng=12 as=14.3p ad=13.1p ps=89.7u pd=80.6u
xr_gain1a gain1_p gain1_m vss rppd w=1u l=1.3u b=0 ; 0.4 kohm, the degeneration's own mix
xr_gain1b gain1_m gain1_n vss rhigh w=1.0u l=0.96u b=0 ; 1.6 kohm
xr_gain1_dc_p gain1_p vss vss rhigh w=0.5u l=36u b=9
xr_gain1_dc_n gain1_n vss vss rhigh w=0.5u l=36u b=9
xsw_gain2_p s2p range gain2_p vss sg13_lv_nmos w=60u l=0.13u ng=12 as=14.3p ad=13.1p ps=89.7u pd=80.6u
xsw_gain2_n s2n range gain2_n vss sg13_lv_nmos w=60u l=0.13u ng=12 as=14.3p ad=13.1p ps=89.7u pd=80.6u
xr_gain2a gain2_p gain2_m vss rppd w=1u l=1.3u b=0
xr_gain2b gain2_m gain2_n vss rhigh w=1.0u l=0.96u b=0
xr_gain2_dc_p gain2_p vss vss rhigh w=0.5u l=36u b=9
xr_gain2_dc_n gain2_n vss vss rhigh w=0.5u l=36u b=9
xsw_gain3_p s3p range gain3_p vss sg13_lv_nmos w=60u l=0.13u ng=12 as=14.3p ad=13.1p ps=89.7u pd=80.6u
xsw_gain3_n s3n range gain3_n vss sg13_lv_nmos w=60u l=0.13u ng=12 as=14.3p ad=13.1p ps=89.7u pd=80.6u
xr_gain3a gain3_p gain3_m vss rppd w=1u l=1.3u b=0
xr_gain3b gain3_m gain3_n vss rhigh w=1.0u l=0.96u b=0
xr_gain3_dc_p gain3_p vss vss rhigh w=0.5u l=36u b=9
xr_gain3_dc_n gain3_n vss vss rhigh w=0.5u l=36u b=9

* OUTPUT PAIR
* Four inverting stages, so the drive device takes its gate from d4n and the drive pin rises with
* outp. The tail is 0.1 vdd over 800 ohm, and the drive limits at the tail current times R_drive. Each
* side is degenerated by 1.75 kohm (x = 1/(g_m R_S) near 0.4 at ss_hot), so the pair's gain is a ratio
* of rppd and moves only by 1 + x over corners and supply.
xc_out_p d4p gate_out_p cap_cmim w=25.82u l=25.82u ; 1 pF, as the stage couplings
xc_out_n d4n gate_out_n cap_cmim w=25.82u l=25.82u
xr_out_p gate_out_p level vss rhigh w=0.5u l=36u b=2 ; 294 kohm to the level, as the stage gates
xr_out_n gate_out_n level vss rhigh w=0.5u l=36u b=2
xout_drive drive gate_out_n source_drive vss sg13_lv_nmos w=72u l=0.13u ng=24 as=14.58p ad=13.68p ps=87.72u pd=81.12u ; weak inversion, for the most g_m per amp
xout_dummy dummy gate_out_p source_dummy vss sg13_lv_nmos w=72u l=0.13u ng=24 as=14.58p ad=13.68p ps=87.72u pd=81.12u ; matched, keeps the tail current steady
xr_source_drive source_drive tail_out vss rppd w=1u l=6.5u b=0 ; 1.75 kohm
xr_source_dummy source_dummy tail_out vss rppd w=1u l=6.5u b=0 ; matched
xtail_out tail_out tail_gate tail_source vss sg13_lv_nmos w=100u l=0.5u ng=20 as=20.5p ad=19p ps=118.2u pd=107.6u ; 2.5 times xmaster
xr_tail_out tail_source vss vss rppd w=1u l=2.846u b=0 ; 800 ohm, about 124 uA at tt
xr_drive vdd drive vss rppd w=4u l=2.845u b=0 ; 200 ohm, pole near 350 MHz with the 2.2 pF electrode load
xr_dummy vdd dummy vss rppd w=4u l=2.845u b=0 ; matched

.ends driver
