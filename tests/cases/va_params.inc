* Model card for the model tests. Ranges A and B differ in every parameter, so a swap shows.
.model esscat_test esscat_model z_a=2000 z_b=7900 fn_a=650meg fn_b=190meg qn_a=0.7 qn_b=0.6
+ fp_a=2e9 fp_b=1.5e9 in_a=4.2e-12 in_b=3e-12 vsw_a=0.4 vsw_b=0.6 rin_a=60 rin_b=90 vocm=0.8
+ lag_zero_a=1meg lag_pole_a=0.2meg lag_zero_b=0.6meg lag_pole_b=0.3meg knee_a=2 knee_b=4
+ gd_a=1.5 gd_b=0.6 fl_a=1.7e6 fi_a=9e6 fl_b=1.2e6 fsw_b=20e6 shelf_b=0.3 fh_a=300e6 fh_b=120e6
+ fx_a=1.6e9 fx_b=700e6 vlim=0.04 rdrv=160 vdrive=1.0 idd=3.8e-3
