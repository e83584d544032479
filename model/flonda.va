// Flonda channel, log-domain bandpass with its test mode, as section equations.

`include "disciplines.vams"
`include "constants.vams"

module flonda_channel(vdd, vss, iin, itst, ibias, idc, test, iout, ipad);
    inout vdd, vss, iin, itst, ibias, idc, test, iout, ipad;
    electrical vdd, vss, iin, itst, ibias, idc, test, iout, ipad;
    electrical z1, b1, z2, b2;
    branch (ibias, vss) bias_pin;
    branch (idc, vss) dc_pin;

    // SLOPE AND CAPACITANCE
    parameter real n = 1.3 from (1:2);               // at bias_ref
    parameter real n_rise = 0 from [0:0.2);         // per e-fold of I_bias, moderate inversion
    parameter real bias_ref = 6n from (0:inf);
    parameter real c1 = 14p from (0:inf);        // z1 against the pedestal
    parameter real c2 = 17p from (0:inf);        // z2 against the pedestal
    parameter real c_b1 = 1.9p from [0:inf);     // gates on the damped level-shift node
    parameter real c_b2 = 0.3p from [0:inf);     // gates on the lossless level-shift node
    parameter real c_in = 0.3p from [0:inf);     // core input node, switch included

    // BIAS RATIOS
    parameter real ib_ratio1 = 2.25 from (0:inf);   // I_b / I_bias, damped
    parameter real ib_ratio2 = 2.25 from (0:inf);   // I_b / I_bias, lossless
    parameter real il_ratio1 = 2 from (0:inf);      // level shift / I_b, damped
    parameter real il_ratio2 = 1 from (0:inf);      // level shift / I_b, lossless
    parameter real ia_ratio1 = 1.53 from (1:inf);   // I_a / I_b, damped
    parameter real leak = 0.04 from (-1:1);         // lossless I_a / I_b less one
    parameter real idc_ratio = 4 from (0:inf);      // I_DC' / I_DC
    parameter real ioff_ratio = 4.5 from [0:inf);   // I_off / I_DC

    // PINS
    parameter real is_in = 1.7e-18 from (0:inf);    // input diode, iin and itst
    parameter real v_bias = 0.4;                    // ibias pin level
    parameter real v_dc = 0.44;                     // idc pin level
    parameter real pin_ratio = 0.25 from (0:inf);   // pin copy of the core output
    parameter real test_gain = 100 from (0:inf);    // ipad over iout in test mode
    parameter real idd_bias = 60 from [0:inf);      // supply per unit of I_bias
    parameter real idd_dc = 20 from [0:inf);        // supply per unit of I_DC
    parameter real v_sat = 50m from (0:inf);        // copy cascodes leave saturation

    real slope, bias, reference, ib1, ib2, il1, il2;
    real sel, diode_in, diode_tst, core_in, out, x, pin;
    real v_in, v_tst;

    analog begin
        // BIAS INPUTS
        // Both pins sit at their levels and read their currents, kept above
        // 1 aA so that no ratio divides by zero while Newton starts.
        V(bias_pin) <+ v_bias;
        V(dc_pin) <+ v_dc;
        bias = 0.5 * (I(bias_pin) + sqrt(I(bias_pin) * I(bias_pin) + 4e-36));
        reference = 0.5 * (I(dc_pin) + sqrt(I(dc_pin) * I(dc_pin) + 4e-36));
        slope = (n + n_rise * ln(bias / bias_ref)) * $vt;
        ib1 = ib_ratio1 * bias;
        ib2 = ib_ratio2 * bias;
        il1 = il_ratio1 * ib1;
        il2 = il_ratio2 * ib2;

        // SIGNAL INPUTS
        // The core input and its parking diode are diode-connected devices,
        // so Newton steps on their voltages are limited as on a junction.
        v_in = $limit(V(iin, vss), "pnjlim", slope, slope * ln(slope / (`M_SQRT2 * is_in)));
        v_tst = $limit(V(itst, vss), "pnjlim", slope, slope * ln(slope / (`M_SQRT2 * is_in)));

        // Test high steers itst into the core and parks iin on its dummy diode.
        sel = 0.5 * (1 + tanh((V(test, vss) - 0.5 * V(vdd, vss)) / 50m));
        diode_in = is_in * limexp(v_in / slope);
        diode_tst = is_in * limexp(v_tst / slope);
        I(iin, vss) <+ diode_in - (1 - sel) * ioff_ratio * reference + c_in * ddt(V(iin, vss));
        I(itst, vss) <+ diode_tst - sel * ioff_ratio * reference + c_in * ddt(V(itst, vss));
        core_in = (1 - sel) * diode_in + sel * diode_tst;

        // STATES
        out = ib1 * limexp(V(b1, vss) / slope);
        x = ib2 * limexp(V(b2, vss) / slope);

        // DAMPED SECTION
        I(b1, vss) <+ c_b1 * ddt(V(b1, vss)) + il1 * limexp(V(b1, z1) / slope) - il1;
        I(z1, vss) <+ c1 * ddt(V(z1, vss))
            - core_in * limexp(-V(z1, vss) / slope)
            - il1 * limexp(V(b1, z1) / slope) + il1
            + (ia_ratio1 - 1) * ib1
            + x * ib1 / out;

        // LOSSLESS SECTION
        I(b2, vss) <+ c_b2 * ddt(V(b2, vss)) + il2 * limexp(V(b2, z2) / slope) - il2;
        I(z2, vss) <+ c2 * ddt(V(z2, vss))
            - out * limexp(-V(z2, vss) / slope)
            - il2 * limexp(V(b2, z2) / slope) + il2
            + leak * ib2
            + idc_ratio * reference * ib2 / x;

        // OUTPUTS
        pin = pin_ratio * out;
        I(iout, vss) <+ pin * tanh(V(iout, vss) / v_sat);
        I(vdd, ipad) <+ sel * test_gain * pin * tanh(V(vdd, ipad) / v_sat);
        I(vdd, vss) <+ idd_bias * bias + idd_dc * reference;
    end
endmodule
