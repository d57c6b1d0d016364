.subckt driver outp outn drive range ibias_drv vdd vss

* BIAS
xdiode ibias_drv ibias_drv vss vss sg13_lv_nmos w=25u l=0.5u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u ; 5 unit fingers of 5u/0.5u, 10 uA each
xtail_pre tail_pre ibias_drv vss vss sg13_lv_nmos w=50u l=0.5u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u ; 10 units, 100 uA
xtail_out tail_out ibias_drv vss vss sg13_lv_nmos w=165u l=0.5u ng=33 as=33.15p ad=33.15p ps=197.54u pd=197.54u ; 33 units, sets the limited swing with the output loads

* INPUT AND CASCODE LEVELS
* A resistor ratio on a replica of the input device, independent of ibias_drv.
* The split is shared between ss_hot at 50 uA and ff_hot with the bias cell's
* 77 uA, where the larger load drop pushes the cascode toward triode.
xr_top vdd cascode vss rppd w=0.5u l=21u b=0 ; places the cascode gate
xr_middle cascode level vss rppd w=0.5u l=14.5u b=0 ; input pair drain-source room
xreplica level level replica vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; input-device fingers, so the level tracks its Vgs
xr_bottom replica vss vss rppd w=0.5u l=15.5u b=0 ; pre-amplifier tail room

* INPUT COUPLING
xc_in_p outp gate_p cap_cmim w=21u l=21u ; 660 fF against about 40 fF of gate, top plate toward the TIA
xc_in_n outn gate_n cap_cmim w=21u l=21u ; matched
xr_in_p gate_p level vss rhigh w=0.5u l=24.5u b=0 ; 73 kohm, lower corner near 2.7 MHz
xr_in_n gate_n level vss rhigh w=0.5u l=24.5u b=0 ; matched

* PRE-AMPLIFIER
xin_p mid_p gate_p tail_pre vss sg13_lv_nmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u ; gm/Id near 20, input capacitance below 50 fF
xin_n mid_n gate_n tail_pre vss sg13_lv_nmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u ; matched
xcascode_p pre_n cascode mid_p vss sg13_lv_nmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u ; same as the input device
xcascode_n pre_p cascode mid_n vss sg13_lv_nmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u ; matched
xr_load_n vdd pre_n vss rppd w=1u l=32u b=0 ; 8.3 kohm, 0.4 V drop, the most the cascode stack allows at ss_hot
xr_load_p vdd pre_p vss rppd w=1u l=32u b=0 ; matched

* BANDWIDTH
* The range A pole comes mostly from the output-pair gates on the 8.3 kohm loads.
* The small MIM caps are a trim.
xc_pole_n pre_n vss cap_cmim w=2u l=2u ; trim
xc_pole_p pre_p vss cap_cmim w=2u l=2u ; trim
xc_range_n pre_n switch_n cap_cmim w=20u l=20u ; 600 fF, range B pole near 28 MHz, low enough for the residual feedthrough loop
xc_range_p pre_p switch_p cap_cmim w=20u l=20u ; matched
xswitch_n switch_n range vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; on-resistance small against the cap well above the pole
xswitch_p switch_p range vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; matched

* OUTPUT PAIR
xout_drive drive pre_n tail_out vss sg13_lv_nmos w=120u l=0.13u ng=20 as=24.6p ad=22.8p ps=140.2u pd=127.6u ; 1.4 uA/um for gm/Id near 23, switches fully on the pre-amplifier swing
xout_dummy dummy pre_p tail_out vss sg13_lv_nmos w=120u l=0.13u ng=20 as=24.6p ad=22.8p ps=140.2u pd=127.6u ; matched
xr_drive vdd drive vss rppd w=4u l=2.22u b=0 ; 160 ohm, output pole near 400 MHz with 2 pF
xr_dummy vdd dummy vss rppd w=4u l=2.22u b=0 ; matched load

.ends driver
