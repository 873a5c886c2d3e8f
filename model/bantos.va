// BANTOS behavioural model

`include "disciplines.vams"
`include "constants.vams"

module bantos(vddh, vddl, vss, pd, trim6, trim5, trim4, trim3, trim2, trim1, trim0, vout);
    inout vddh, vddl, vss, pd, trim6, trim5, trim4, trim3, trim2, trim1, trim0, vout;
    electrical vddh, vddl, vss, pd, trim6, trim5, trim4, trim3, trim2, trim1, trim0, vout;
    electrical settle1, settle2;

    // Defaults are the model bench's fit at tt_27C_3v3 with the extracted core.

    // PTAT transfer at code 64 and nominal VDDH: ptat_gain*T + ptat_offset + ptat_curvature*(T - tnom_k)^2
    parameter real ptat_gain = 6.1559e-3;               // V/K
    parameter real ptat_offset = -20.247e-3;            // V, the line's value at 0 K
    parameter real ptat_curvature = 0.34701e-6;         // V/K^2
    parameter real tnom_k = 300.15 from (0:inf);        // K

    // Gain trim: 1 + trim_step*(code - trim_mid), code = trim6..trim0
    parameter real trim_step = 1.24479e-3;              // per code
    parameter real trim_mid = 64;

    // Supply
    parameter real vddh_nom = 3.3 from (0:inf);         // V
    parameter real line_sens = 0.91333e-3;              // V/V, output change per volt of VDDH

    // Output
    parameter real rout = 22.5 from (0:inf);            // Ohm, running
    parameter real rout_pd = 241e6 from (0:inf);        // Ohm, powered down, held only by leakage
    parameter real rest_ratio = 0.49355 from (0:1);     // powered-down output over VDDH

    // Supply current
    parameter real idd_run = 90.618e-6 from [0:inf);    // A at vddh_nom
    parameter real idd_run_slope = 10.738e-6;           // A/V
    parameter real idd_pd = 2.8363e-6 from [0:inf);     // A at vddh_nom, proportional to VDDH

    // Wake-up: two equal lags in series
    parameter real tau_wake = 1.5398e-6 from (0:inf);   // s

    // Input pins
    parameter real logic_width = 20e-3 from (0:inf);    // V, width of the threshold around vddl/2
    parameter real g_input = 1e-12 from [0:inf);        // S, leakage to vss

    // Supplies present; modelling choices, since the sensor is specified only from 3.0 V VDDH and 1.71 V vddl
    parameter real vddh_on = 2.5 from (0:inf);          // V
    parameter real vddl_on = 0.9 from (0:inf);          // V
    parameter real supply_width = 50e-3 from (0:inf);   // V

    real temp_k, half_vddl, code, enabled, vptat, vtarget, vrest, vaim, g_out;

    analog function real logic_high;
        input v, threshold, width;
        real v, threshold, width;
        logic_high = 0.5 * (1 + tanh((v - threshold) / width));
    endfunction

    analog begin
        temp_k = $temperature;
        half_vddl = 0.5 * V(vddl, vss);

        // decode pins
        code = 64 * logic_high(V(trim6, vss), half_vddl, logic_width)
             + 32 * logic_high(V(trim5, vss), half_vddl, logic_width)
             + 16 * logic_high(V(trim4, vss), half_vddl, logic_width)
             + 8 * logic_high(V(trim3, vss), half_vddl, logic_width)
             + 4 * logic_high(V(trim2, vss), half_vddl, logic_width)
             + 2 * logic_high(V(trim1, vss), half_vddl, logic_width)
             + logic_high(V(trim0, vss), half_vddl, logic_width);
        enabled = (1 - logic_high(V(pd, vss), half_vddl, logic_width))
                * logic_high(V(vddh, vss), vddh_on, supply_width) * logic_high(V(vddl, vss), vddl_on, supply_width);

        // running and powered-down output levels
        vptat = ptat_gain * temp_k + ptat_offset + ptat_curvature * (temp_k - tnom_k) * (temp_k - tnom_k);
        vtarget = vptat * (1 + trim_step * (code - trim_mid)) + line_sens * (V(vddh, vss) - vddh_nom);
        vrest = rest_ratio * V(vddh, vss);
        vaim = enabled * vtarget + (1 - enabled) * vrest;

        // settle through two lags; each internal node carries no current in or out
        I(settle1, vss) <+ V(settle1, vss) - vaim;
        I(settle1, vss) <+ ddt(tau_wake * V(settle1, vss));
        I(settle2, vss) <+ V(settle2, vss) - V(settle1, vss);
        I(settle2, vss) <+ ddt(tau_wake * V(settle2, vss));

        // output source resistance, fed from VDDH
        g_out = enabled / rout + (1 - enabled) / rout_pd;
        I(vddh, vout) <+ g_out * (V(settle2, vss) - V(vout, vss));

        // supply current
        I(vddh, vss) <+ enabled * (idd_run + idd_run_slope * (V(vddh, vss) - vddh_nom))
                      + (1 - enabled) * idd_pd * V(vddh, vss) / vddh_nom;

        // input leakage
        I(pd, vss) <+ g_input * V(pd, vss);
        I(trim6, vss) <+ g_input * V(trim6, vss);
        I(trim5, vss) <+ g_input * V(trim5, vss);
        I(trim4, vss) <+ g_input * V(trim4, vss);
        I(trim3, vss) <+ g_input * V(trim3, vss);
        I(trim2, vss) <+ g_input * V(trim2, vss);
        I(trim1, vss) <+ g_input * V(trim1, vss);
        I(trim0, vss) <+ g_input * V(trim0, vss);
        I(vddl, vss) <+ g_input * V(vddl, vss);
    end
endmodule
