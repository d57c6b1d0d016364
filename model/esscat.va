// Behavioural model of Esscat, the capacitive-feedback TIA with its drive-electrode driver.

`include "constants.vams"
`include "disciplines.vams"

module esscat_model(sense, drive, outp, outn, range_pin, vdd, vss);
    inout sense, drive, outp, outn, range_pin, vdd, vss;
    electrical sense, drive, outp, outn, range_pin, vdd, vss;

    // filter states
    electrical tia_pole_a, tia_lag_a, tia_slope_a, tia_out_a;
    electrical tia_pole_b, tia_lag_b, tia_slope_b, tia_out_b;
    electrical drv_hp1_a, drv_hp2_a, drv_hp3_a, drv_hp4_a, drv_lp1_a, drv_lp2_a, drv_pre_a;
    electrical drv_hp1_b, drv_hp2_b, drv_gate1_b, drv_shunt1_b, drv_gate2_b, drv_shunt2_b;
    electrical drv_lp1_b, drv_lp2_b, drv_pre_b;

    // TIA, range A and range B
    parameter real z_a = 2000 from (-inf:inf);          // differential transimpedance in band, ohm
    parameter real z_b = 8000 from (-inf:inf);
    parameter real fn_a = 600e6 from (0:inf);           // second-order section
    parameter real fn_b = 200e6 from (0:inf);
    parameter real qn_a = 0.7 from (0:inf);
    parameter real qn_b = 0.7 from (0:inf);
    parameter real fp_a = 2e9 from (0:inf);             // extra real pole
    parameter real fp_b = 2e9 from (0:inf);
    parameter real lag_zero_a = 1e3 from (0:inf);       // low-frequency lag pair, no lag when equal
    parameter real lag_zero_b = 1e3 from (0:inf);
    parameter real lag_pole_a = 1e3 from (0:inf);
    parameter real lag_pole_b = 1e3 from (0:inf);
    parameter real in_a = 4e-12 from [0:inf);           // input-referred noise current, A/rtHz
    parameter real in_b = 4e-12 from [0:inf);
    parameter real vsw_a = 0.5 from (0:inf);            // differential output limit, peak
    parameter real vsw_b = 0.5 from (0:inf);
    parameter real knee_a = 2 from (0:inf);             // limiter knee, harder as it rises
    parameter real knee_b = 2 from (0:inf);
    parameter real rin_a = 50 from (0:inf);             // sense input resistance
    parameter real rin_b = 50 from (0:inf);
    parameter real cdum = 1e-12 from [0:inf);           // dummy electrode, drive to the other input
    parameter real vocm = 0.8;
    parameter real rout = 10 from (0:inf);

    // driver
    parameter real gd_a = 1.5 from (-inf:inf);          // in-band gain, differential TIA output to drive
    parameter real gd_b = 1.5 from (-inf:inf);
    parameter real fl_a = 1.7e6 from (0:inf);           // coupling corner, one a stage
    parameter real fi_a = 1.7e6 from (0:inf);           // input coupling corner, range A
    parameter real fl_b = 1.5e6 from (0:inf);
    parameter real fsw_b = 17e6 from (0:inf);           // switched gate corner, range B
    parameter real shelf_b = 0.3 from (0:1];            // switched gate gain well below fsw_b
    parameter real fh_a = 165e6 from (0:inf);           // stage pole pair
    parameter real fh_b = 150e6 from (0:inf);
    parameter real fx_a = 1.6e9 from (0:inf);           // extra real pole above the pair
    parameter real fx_b = 700e6 from (0:inf);
    parameter real vlim = 0.1 from (0:inf);             // limited drive amplitude, peak
    parameter real rdrv = 160 from (0:inf);
    parameter real vdrive = 0.9;

    // supply and range pin
    parameter real idd = 4e-3 from [0:inf);
    parameter real vrange_width = 0.02 from (0:inf);

    real b, rin, i_in, clip_a, clip_b, vod, x;

    analog begin
        // RANGE SELECT
        b = 0.5 * (1 + tanh((V(range_pin, vss) - 0.5 * V(vdd, vss)) / vrange_width));
        rin = (1 - b) * rin_a + b * rin_b;

        // SENSE INPUT
        // The other input sits at virtual ground behind the dummy electrode, so its current
        // subtracts from the sense current.
        I(sense, vss) <+ V(sense, vss) / rin;
        I(sense, vss) <+ white_noise((1 - b) * in_a * in_a + b * in_b * in_b, "tia");
        I(drive, vss) <+ cdum * ddt(V(drive, vss));
        i_in = V(sense, vss) / rin - cdum * ddt(V(drive, vss));

        // TIA RESPONSE
        // z (s + wz) / (s + wl) / ((1 + s/wp) (1 + s/(wn qn) + s^2/wn^2)), the slope node
        // carrying y' / wn
        I(tia_pole_a) <+ V(tia_pole_a) + ddt(V(tia_pole_a)) / (`M_TWO_PI * fp_a) - z_a * i_in;
        I(tia_lag_a) <+ V(tia_lag_a) + ddt(V(tia_lag_a)) / (`M_TWO_PI * lag_pole_a)
                        - (lag_zero_a / lag_pole_a) * V(tia_pole_a)
                        - ddt(V(tia_pole_a)) / (`M_TWO_PI * lag_pole_a);
        I(tia_slope_a) <+ V(tia_slope_a) - ddt(V(tia_out_a)) / (`M_TWO_PI * fn_a);
        I(tia_out_a) <+ ddt(V(tia_slope_a)) / (`M_TWO_PI * fn_a) + V(tia_slope_a) / qn_a
                        + V(tia_out_a) - V(tia_lag_a);

        I(tia_pole_b) <+ V(tia_pole_b) + ddt(V(tia_pole_b)) / (`M_TWO_PI * fp_b) - z_b * i_in;
        I(tia_lag_b) <+ V(tia_lag_b) + ddt(V(tia_lag_b)) / (`M_TWO_PI * lag_pole_b)
                        - (lag_zero_b / lag_pole_b) * V(tia_pole_b)
                        - ddt(V(tia_pole_b)) / (`M_TWO_PI * lag_pole_b);
        I(tia_slope_b) <+ V(tia_slope_b) - ddt(V(tia_out_b)) / (`M_TWO_PI * fn_b);
        I(tia_out_b) <+ ddt(V(tia_slope_b)) / (`M_TWO_PI * fn_b) + V(tia_slope_b) / qn_b
                        + V(tia_out_b) - V(tia_lag_b);

        // TIA SWING
        // x / (1 + |x / vsw|^(2 knee))^(1 / (2 knee)), linear below vsw and clipped at vsw.
        // OpenVAF takes the derivative of pow as zero where its base is zero, so x = 0 is safe.
        clip_a = V(tia_out_a)
                 / pow(1 + pow(abs(V(tia_out_a) / vsw_a), 2 * knee_a), 1 / (2 * knee_a));
        clip_b = V(tia_out_b)
                 / pow(1 + pow(abs(V(tia_out_b) / vsw_b), 2 * knee_b), 1 / (2 * knee_b));
        vod = (1 - b) * clip_a + b * clip_b;
        I(outp, vss) <+ (V(outp, vss) - vocm - 0.5 * vod) / rout;
        I(outn, vss) <+ (V(outn, vss) - vocm + 0.5 * vod) / rout;

        // DRIVER BAND-PASS, RANGE A
        // s / (s + wi) (s / (s + wl))^3 / (1 + s / wh)^2 / (1 + s / wx): the input's own coupling
        // corner, then one a stage
        I(drv_hp1_a) <+ V(drv_hp1_a) + (ddt(V(drv_hp1_a)) - ddt(V(outp, outn))) / (`M_TWO_PI * fi_a);
        I(drv_hp2_a) <+ V(drv_hp2_a) + (ddt(V(drv_hp2_a)) - ddt(V(drv_hp1_a))) / (`M_TWO_PI * fl_a);
        I(drv_hp3_a) <+ V(drv_hp3_a) + (ddt(V(drv_hp3_a)) - ddt(V(drv_hp2_a))) / (`M_TWO_PI * fl_a);
        I(drv_hp4_a) <+ V(drv_hp4_a) + (ddt(V(drv_hp4_a)) - ddt(V(drv_hp3_a))) / (`M_TWO_PI * fl_a);
        I(drv_lp1_a) <+ V(drv_lp1_a) + ddt(V(drv_lp1_a)) / (`M_TWO_PI * fh_a) - V(drv_hp4_a);
        I(drv_lp2_a) <+ V(drv_lp2_a) + ddt(V(drv_lp2_a)) / (`M_TWO_PI * fh_a) - V(drv_lp1_a);
        I(drv_pre_a) <+ V(drv_pre_a) + ddt(V(drv_pre_a)) / (`M_TWO_PI * fx_a) - V(drv_lp2_a);

        // DRIVER BAND-PASS, RANGE B
        // Two stages keep the plain coupling high-pass. The gates of the other two carry the
        // switched RC shunt, which passes shelf of the signal from shelf wl to shelf wsw and all
        // of it above wsw, so each is s F / (s + wl F) with F = (shelf + s / wsw) / (1 + s / wsw).
        // On gate g, shunt m and input u this reads d(u - g)/dt = wl g + (1 - shelf) wsw (g - m)
        // and dm/dt = shelf wsw (g - m).
        I(drv_hp1_b) <+ V(drv_hp1_b) + (ddt(V(drv_hp1_b)) - ddt(V(outp, outn))) / (`M_TWO_PI * fl_b);
        I(drv_hp2_b) <+ V(drv_hp2_b) + (ddt(V(drv_hp2_b)) - ddt(V(drv_hp1_b))) / (`M_TWO_PI * fl_b);
        I(drv_gate1_b) <+ V(drv_gate1_b) + (ddt(V(drv_gate1_b)) - ddt(V(drv_hp2_b))) / (`M_TWO_PI * fl_b)
                          + (1 - shelf_b) * (fsw_b / fl_b) * V(drv_gate1_b, drv_shunt1_b);
        I(drv_shunt1_b) <+ ddt(V(drv_shunt1_b)) / (`M_TWO_PI * fsw_b)
                           - shelf_b * V(drv_gate1_b, drv_shunt1_b);
        I(drv_gate2_b) <+ V(drv_gate2_b) + (ddt(V(drv_gate2_b)) - ddt(V(drv_gate1_b))) / (`M_TWO_PI * fl_b)
                          + (1 - shelf_b) * (fsw_b / fl_b) * V(drv_gate2_b, drv_shunt2_b);
        I(drv_shunt2_b) <+ ddt(V(drv_shunt2_b)) / (`M_TWO_PI * fsw_b)
                           - shelf_b * V(drv_gate2_b, drv_shunt2_b);
        I(drv_lp1_b) <+ V(drv_lp1_b) + ddt(V(drv_lp1_b)) / (`M_TWO_PI * fh_b) - V(drv_gate2_b);
        I(drv_lp2_b) <+ V(drv_lp2_b) + ddt(V(drv_lp2_b)) / (`M_TWO_PI * fh_b) - V(drv_lp1_b);
        I(drv_pre_b) <+ V(drv_pre_b) + ddt(V(drv_pre_b)) / (`M_TWO_PI * fx_b) - V(drv_lp2_b);

        // DRIVER LIMITING
        // The output pair steers a fixed current into rdrv, so the open-circuit drive is
        // vlim tanh(x / vlim) and the electrode load sets the output pole through rdrv.
        x = (1 - b) * gd_a * V(drv_pre_a) + b * gd_b * V(drv_pre_b);
        I(drive, vss) <+ (V(drive, vss) - vdrive - vlim * tanh(x / vlim)) / rdrv;

        // SUPPLY
        I(vdd, vss) <+ idd;
    end
endmodule
