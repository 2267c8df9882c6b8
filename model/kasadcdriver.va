// kasadcdriver: behavioural model at the macro's pins, parameters from transistor runs

`include "disciplines.vams"

module kasadcdriver(inp, inn, outp, outn, vocm, ibias, pd, gain1, vdd, vss);
    inout inp, inn, outp, outn, vocm, ibias, pd, gain1, vdd, vss;
    electrical inp, inn, outp, outn, vocm, ibias, pd, gain1, vdd, vss;
    electrical sp, sn, pole1, pole2, pole3, cm, cm_rate, cm_lead, cm_lag;

    // feedback network at gain 4 and at gain 1, and detector
    parameter real rin = 10e3 from (0:inf);
    parameter real rf = 40e3 from (0:inf);
    parameter real rin_gain1 = 25e3 from (0:inf);
    parameter real rf_gain1 = 25e3 from (0:inf);
    parameter real rdet = 900e3 from (0:inf);

    // open-loop gain A(s) = a0 (1 + s tz) / ((1 + s t1)(1 + s t2)(1 + s t3))
    parameter real a0 = 3e4 from (0:inf);
    parameter real t1 = 1e-4 from (0:inf);
    parameter real t2 = 1e-9 from (0:inf);
    parameter real t3 = 1e-9 from (0:inf);
    parameter real tz = 0;
    parameter real vos = 0;

    // gain over the swing, at DC: a0 (vd - vos) = v + k2 v^2 + k3 v^3 + k4 v^4 + k5 v^5 within
    // +-vfit, and straight on beyond it with the slope at its ends
    parameter real vfit = 1.2 from (0:inf);
    parameter real k2 = 0;
    parameter real k3 = 0;
    parameter real k4 = 0;
    parameter real k5 = 0;
    parameter real vlim = 1.7 from (0:inf);

    // common-mode loop, closed: kcm (1 + s tcz)/(1 + s tcp) / (1 + s/(w0 q) + (s/w0)^2) / (1 + s tc3)
    parameter real kcm = 1;
    parameter real vcm0 = 0;
    parameter real tcz = 0 from [0:inf);
    parameter real tcp = 0 from [0:inf);
    parameter real tc0 = 1e-8 from (0:inf);
    parameter real qcm = 0.7 from (0:inf);
    parameter real tc3 = 0 from [0:inf);

    // supply and bias pin
    parameter real idd = 500e-6 from [0:inf);
    parameter real ipd = 10e-9 from [0:inf);
    parameter real vbias = 0.6;
    parameter real rbias = 10e3 from (0:inf);

    // The output is a 1 Ohm source so that it stays a branch in power-down, and pd is
    // read against half the supply with a 20 mV soft edge, because OpenVAF has no transition.
    // gain1 is read the same way.
    localparam real rout = 1;
    localparam real pd_edge = 0.02;
    localparam real g_off = 1e-12;

    real on, gain_one, g_in, g_f, vd, v, inside, slope, bend, limited;

    analog begin
        on = 1 / (1 + exp((V(pd, vss) - 0.5 * V(vdd, vss)) / pd_edge));

        // input and feedback resistors of the selected tap
        gain_one = 1 / (1 + exp((0.5 * V(vdd, vss) - V(gain1, vss)) / pd_edge));
        g_in = (1 - gain_one) / rin + gain_one / rin_gain1;
        g_f = (1 - gain_one) / rf + gain_one / rf_gain1;
        I(inp, sp) <+ V(inp, sp) * g_in;
        I(inn, sn) <+ V(inn, sn) * g_in;
        I(outn, sp) <+ V(outn, sp) * g_f;
        I(outp, sn) <+ V(outp, sn) * g_f;
        I(outp, outn) <+ V(outp, outn) / rdet;

        // gain over the swing
        // The bend is subtracted ahead of the dominant pole, as the Miller loop of the output
        // stage puts it: the outer loop then corrects it with its full DC gain at every frequency
        // below the pole, which is what the transistors show at 10 kHz.
        v = V(pole3);
        inside = min(max(v, -vfit), vfit);
        slope = 2*k2 * inside + 3*k3 * inside*inside + 4*k4 * inside*inside*inside + 5*k5 * inside*inside*inside*inside;
        bend = k2 * inside*inside + k3 * inside*inside*inside + k4 * inside*inside*inside*inside
            + k5 * inside*inside*inside*inside*inside + slope * (v - inside);

        // open-loop poles and zero, in volts at the output
        vd = V(sp, sn) - vos;
        I(pole1) <+ V(pole1) - on * (a0 * vd - bend);
        I(pole1) <+ t1 * ddt(V(pole1));
        I(pole2) <+ V(pole2) - V(pole1);
        I(pole2) <+ t2 * ddt(V(pole2));
        I(pole3) <+ V(pole3) - V(pole2) - tz * ddt(V(pole2));
        I(pole3) <+ t3 * ddt(V(pole3));

        // output limit
        limited = v / pow(1 + pow((v / vlim) * (v / vlim), 12), 1.0 / 24);

        // common-mode loop
        I(cm_lead) <+ V(cm_lead) - kcm * V(vocm, vss) - vcm0;
        I(cm_lead) <+ tcp * ddt(V(cm_lead)) - kcm * tcz * ddt(V(vocm, vss));
        I(cm_rate) <+ V(cm_rate) - tc0 * ddt(V(cm_lag));
        I(cm_lag) <+ V(cm_lag) + V(cm_rate) / qcm + tc0 * ddt(V(cm_rate)) - V(cm_lead);
        I(cm) <+ V(cm) - V(cm_lag);
        I(cm) <+ tc3 * ddt(V(cm));

        // outputs
        I(outp, vss) <+ on * (V(outp, vss) - V(cm) - limited / 2) / rout + g_off * V(outp, vss);
        I(outn, vss) <+ on * (V(outn, vss) - V(cm) + limited / 2) / rout + g_off * V(outn, vss);

        // supply and bias
        I(vdd, vss) <+ on * idd + (1 - on) * ipd;
        I(ibias, vss) <+ on * (V(ibias, vss) - vbias) / rbias + g_off * V(ibias, vss);
    end
endmodule
