// Behavioural model of Esscat, the capacitive-feedback TIA with its drive-electrode driver.

`include "constants.vams"
`include "disciplines.vams"

module esscat_model(sense, drive, outp, outn, range_pin, vdd, vss);
    inout sense, drive, outp, outn, range_pin, vdd, vss;
    electrical sense, drive, outp, outn, range_pin, vdd, vss;

    // filter states
    electrical tia_pole_a, tia_lag_a, tia_slope_a, tia_out_a;
    electrical tia_pole_b, tia_lag_b, tia_slope_b, tia_out_b;
    electrical drv_coupled, drv_pre_a, drv_pre_b;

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
    parameter real fl = 3e6 from (0:inf);               // input coupling corner
    parameter real fh_a = 200e6 from (0:inf);           // pre-amplifier pole
    parameter real fh_b = 30e6 from (0:inf);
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

        // DRIVER BAND-PASS
        I(drv_coupled) <+ V(drv_coupled) + (ddt(V(drv_coupled)) - ddt(V(outp, outn))) / (`M_TWO_PI * fl);
        I(drv_pre_a) <+ V(drv_pre_a) + ddt(V(drv_pre_a)) / (`M_TWO_PI * fh_a) - V(drv_coupled);
        I(drv_pre_b) <+ V(drv_pre_b) + ddt(V(drv_pre_b)) / (`M_TWO_PI * fh_b) - V(drv_coupled);

        // DRIVER LIMITING
        // The output pair steers a fixed current into rdrv, so the open-circuit drive is
        // vlim tanh(x / vlim) and the electrode load sets the output pole through rdrv.
        x = (1 - b) * gd_a * V(drv_pre_a) + b * gd_b * V(drv_pre_b);
        I(drive, vss) <+ (V(drive, vss) - vdrive - vlim * tanh(x / vlim)) / rdrv;

        // SUPPLY
        I(vdd, vss) <+ idd;
    end
endmodule
