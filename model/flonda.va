// Flonda channel, log-domain bandpass with its test mode, as section equations.

`include "disciplines.vams"
`include "constants.vams"

module flonda_channel(vdd, vss, iin, itst, ibias, idc, test, iout, ipad);
    inout vdd, vss, iin, itst, ibias, idc, test, iout, ipad;
    electrical vdd, vss, iin, itst, ibias, idc, test, iout, ipad;
    electrical z1, b1, z2, b2;
    branch (ibias, vss) bias_pin;
    branch (idc, vss) dc_pin;
    branch (iin, vss) in_diode, in_cap;
    branch (itst, vss) tst_diode, tst_cap;

    // SLOPE AND CAPACITANCE
    // Defaults are the model bench's fit at tt.
    parameter real n = 1.46 from (1:2);             // at bias_ref
    parameter real n_rise = 0.023 from [0:0.2);     // per e-fold of I_bias
    parameter real bias_ref = 5.98n from (0:inf);
    parameter real c1 = 16.8p from (0:inf);         // z1 against the pedestal
    parameter real c2 = 21.0p from (0:inf);         // z2 against the pedestal
    parameter real c1_rise = 0.017 from (-0.5:0.5); // c1 per e-fold of I_bias
    parameter real c2_rise = 0.054 from (-0.5:0.5); // c2 per e-fold of I_bias
    parameter real c_b1 = 3.79p from [0:inf);       // gates on the damped level-shift node
    parameter real c_b2 = 0.59p from [0:inf);       // gates on the lossless level-shift node
    parameter real c_in = 0.58p from [0:inf);       // core input node, switch included

    // BIAS RATIOS
    parameter real ib_ratio1 = 2.58 from (0:inf);   // I_b / I_bias, damped
    parameter real ib_ratio2 = 2.46 from (0:inf);   // I_b / I_bias, lossless
    parameter real il_ratio1 = 1.94 from (0:inf);   // level shift / I_b, damped
    parameter real il_ratio2 = 1.01 from (0:inf);   // level shift / I_b, lossless
    parameter real ia_ratio1 = 1.60 from (1:inf);   // I_a / I_b, damped
    parameter real leak = 0.0019 from (-1:1);       // lossless I_a / I_b less one
    parameter real leak_ss = 0.0033 from (-1:1);    // lossless loss in small signal only, at bias_ref
    parameter real leak_ss_rise = 0 from (-1:1);    // leak_ss per e-fold of I_bias
    parameter real clamp_fwd = 0.0024 from [0:1);   // z2 to z1 clamp, forward term at rest, over I_b
    parameter real clamp_rev = 0.0093 from [0:1);   // its reverse term at rest
    parameter real idc_ratio = 3.98 from (0:inf);   // I_DC' / I_DC
    parameter real ioff_ratio = 4.51 from [0:inf);  // I_off / I_DC

    // PINS
    parameter real v_in = 0.842;                    // iin level at I_DC
    parameter real v_bias = 0.391;                  // ibias level
    parameter real v_dc = 0.440;                    // idc level
    parameter real pin_ratio = 0.25 from (0:inf);   // pin copy of the core output
    parameter real test_gain = 100 from (0:inf);    // ipad over iout in test mode
    parameter real idd_bias = 29.7 from [0:inf);    // supply per unit of I_bias
    parameter real idd_dc = 8.75 from [0:inf);      // supply per unit of I_DC
    parameter real v_sat = 50m from (0:inf);        // copy cascodes leave saturation
    parameter real sub_max = 30 from (1:inf);       // lossless subtraction's largest current, over I_b

    real slope, bias, reference, ib1, ib2, il1, il2, cap1, cap2, clamp, loss_ss;
    real v_pin, v_tst, v_crit;
    real sel, diode_in, diode_tst, core_in, core_rest, out, pin, out_rest, x_rest, leak_rest, damping_rest;
    real subtraction;

    analog begin
        // BIAS INPUTS
        // Both pins sit at their levels and read their currents, kept above
        // 1 pA so that no ratio divides by zero while Newton starts.
        V(bias_pin) <+ v_bias;
        V(dc_pin) <+ v_dc;
        bias = 0.5 * (I(bias_pin) + sqrt(I(bias_pin) * I(bias_pin) + 4e-24));
        reference = 0.5 * (I(dc_pin) + sqrt(I(dc_pin) * I(dc_pin) + 4e-24));
        slope = (n + n_rise * ln(bias / bias_ref)) * $vt;
        cap1 = c1 * exp(c1_rise * ln(bias / bias_ref));
        cap2 = c2 * exp(c2_rise * ln(bias / bias_ref));
        loss_ss = leak_ss + leak_ss_rise * ln(bias / bias_ref);
        ib1 = ib_ratio1 * bias;
        ib2 = ib_ratio2 * bias;
        il1 = il_ratio1 * ib1;
        il2 = il_ratio2 * ib2;

        // SIGNAL INPUTS
        // The core input and its parking diode are diode-connected devices,
        // so Newton steps on their voltages are limited as on a junction.
        // Test high steers itst into the core and parks iin.
        sel = 0.5 * (1 + tanh((V(test, vss) - 0.5 * V(vdd, vss)) / 50m));
        core_rest = (1 + ioff_ratio) * reference;
        v_crit = v_in + slope * ln(slope / (`M_SQRT2 * core_rest));
        v_pin = $limit(V(in_diode), "pnjlim", slope, v_crit);
        v_tst = $limit(V(tst_diode), "pnjlim", slope, v_crit);
        diode_in = core_rest * limexp((v_pin - v_in) / slope);
        diode_tst = core_rest * limexp((v_tst - v_in) / slope);
        I(in_diode) <+ diode_in - (1 - sel) * ioff_ratio * reference;
        I(tst_diode) <+ diode_tst - sel * ioff_ratio * reference;
        I(in_cap) <+ c_in * ddt(V(in_cap));
        I(tst_cap) <+ c_in * ddt(V(tst_cap));
        core_in = (1 - sel) * diode_in + sel * diode_tst;

        // STATES
        // Each state is the log of its current over the current's rest value
        // at I_in = I_DC, so every node starts Newton at its rest.
        // The clamp's rest current adds to the loss at z2 and takes from
        // the damping at z1.
        leak_rest = leak + clamp_fwd - clamp_rev;
        damping_rest = ia_ratio1 - 1 - (clamp_fwd - clamp_rev) * ib_ratio2 / ib_ratio1;
        out_rest = (idc_ratio + leak_rest * (1 + ioff_ratio)) * reference / (1 + damping_rest * leak_rest);
        x_rest = (1 + ioff_ratio) * reference - damping_rest * out_rest;
        x_rest = 0.5 * (x_rest + sqrt(x_rest * x_rest + 4e-36));
        out = out_rest * limexp(V(b1, vss) / slope);

        // CLAMP
        // The reverse term is held at its rest value. Written with its own
        // exponential it grows without bound as z2 falls below z1 and gives
        // the model a state with the pin at zero.
        clamp = ib2 * (clamp_fwd * limexp(V(z2, z1) / slope) - clamp_rev);

        // DAMPED SECTION
        // Each translinear current is one exponential of a difference of
        // states, as in the devices, so no term divides two exponentials.
        // The state nodes connect to nothing else, so each balance is
        // divided by its section's I_b and stays well scaled while Newton
        // starts from zero bias.
        I(b1, vss) <+ (c_b1 * ddt(V(b1, vss)) + il1 * limexp(V(b1, z1) / slope) - il1) * 1n / ib1;
        I(z1, vss) <+ (cap1 * ddt(V(z1, vss))
            - ib1 * core_in / out_rest * limexp(-V(z1, vss) / slope)
            - il1 * limexp(V(b1, z1) / slope) + il1
            + (ia_ratio1 - 1) * ib1
            + ib1 * x_rest / out_rest * limexp(V(b2, b1) / slope)
            - clamp) * 1n / ib1;

        // LOSSLESS SECTION
        // The loss leak is a DC current, so it also sets the rest. The loss
        // loss_ss acts on I_x less its rest value: the cancelling currents at
        // z2 that differ in slope but not at rest. Their slopes part further
        // as the units grow denser, so it follows the log of I_bias.
        // The subtraction's regulation device and its switch sink a few
        // tens of I_b at most. Without that limit the model has a state with
        // I_x near zero, where the input and the subtraction both grow
        // without bound and cancel.
        subtraction = idc_ratio * reference * ib2 / x_rest * limexp(-V(b2, vss) / slope);
        subtraction = subtraction / pow(1 + pow(subtraction / (sub_max * ib2), 4), 0.25);
        I(b2, vss) <+ (c_b2 * ddt(V(b2, vss)) + il2 * limexp(V(b2, z2) / slope) - il2) * 1n / ib2;
        I(z2, vss) <+ (cap2 * ddt(V(z2, vss))
            - ib2 * out_rest / x_rest * limexp(V(b1, z2) / slope)
            - il2 * limexp(V(b2, z2) / slope) + il2
            + leak * ib2
            + loss_ss * ib2 * (1 - limexp(-V(b2, vss) / slope))
            + clamp
            + subtraction) * 1n / ib2;

        // OUTPUTS
        pin = pin_ratio * out;
        I(iout, vss) <+ pin * tanh(V(iout, vss) / v_sat);
        I(vdd, ipad) <+ sel * test_gain * pin * tanh(V(vdd, ipad) / v_sat);
        I(vdd, vss) <+ idd_bias * bias + idd_dc * reference;
    end
endmodule
