// Behavioural model of lonknob: two clamped stages and the output threshold stage.
`include "disciplines.vams"
`include "constants.vams"

// softplus(x) / ln 2: 1 at x = 0, exp(x) / ln 2 far below, linear far above
`define knee(x) (ln(1.0 + limexp(x)) / ln(2.0))

module lk_comparator(inp, inm, out, vdd, vss);
    inout inp, inm, out, vdd, vss;
    electrical inp, inm, out, vdd, vss;
    electrical o1, o2, n3;

    // STAGE ONE: tanh-limited transconductor into r1 || c1
    parameter real vos = 0.0;                 // input offset, the DC trip point (V)
    parameter real gm1 = 200e-6 from (0:inf);
    parameter real i1 = 20e-6 from (0:inf);   // slew limit (A)
    parameter real r1 = 400e3 from (0:inf);
    parameter real c1 = 100e-15 from (0:inf);
    parameter real v1q = 0.7;                 // o1 at rest with no input (V)
    // o1's clamps act on its distance from o2, as the clamp devices do: the high
    // one from o1 into o2, the low one into o1. Square law above von, ih1 and il1
    // at the levels measured at -100 and +100 mV.
    parameter real o1lo = 0.7, o1hi = 0.9, o2lo = 0.1, o2hi = 1.6;
    parameter real vonh = 0.45, vonl = 0.6;
    parameter real ih1 = 10e-6 from (0:inf), il1 = 10e-6 from (0:inf);
    parameter real ws = 0.01 from (0:inf);    // knee width (V)

    // STAGE TWO: pull-up iup and pull-down idn, each with its own gm, into r2 || c2
    parameter real vsw = 0.7;                 // o1 where o2 sits at the output threshold (V)
    parameter real gmu = 100e-6 from (0:inf), gmd = 100e-6 from (0:inf);
    parameter real iup = 9e-6 from (0:inf), idn = 50e-6 from (0:inf);
    parameter real r2 = 500e3 from (0:inf);
    parameter real c2 = 50e-15 from (0:inf);
    parameter real v2q = 0.7;
    // o2's clamps at its levels at -100 and +100 mV, il2 and ih2 there
    parameter real il2 = 1e-6 from (0:inf), ih2 = 1e-6 from (0:inf);
    parameter real w2 = 0.02 from (0:inf);

    // OUTPUT: threshold on o2, then an RC state with its own rise and fall times
    parameter real vth = 0.7;
    parameter real wth = 0.02 from (0:inf);
    parameter real taur = 1e-9 from (0:inf), tauf = 4e-9 from (0:inf);
    parameter real rout = 100 from (0:inf);
    parameter real c3 = 1e-12 from (0:inf);   // the output state's capacitor
    parameter real wtau = 0.1 from (0:inf);   // rise or fall time by the sign of target - V(n3)

    real vd, x, pull, target, tau, span, high, low;

    analog begin
        // stage one: o1 falls when inp rises
        vd = V(inp, inm) - vos;
        I(o1, vss) <+ i1 * tanh(gm1 * vd / i1) + (V(o1, vss) - v1q) / r1 + c1 * ddt(V(o1, vss));
        high = ws * ln(1.0 + limexp((V(o1, o2) - vonh) / ws)) / (ws * ln(1.0 + limexp((o1hi - o2lo - vonh) / ws)));
        low = ws * ln(1.0 + limexp((V(o2, o1) - vonl) / ws)) / (ws * ln(1.0 + limexp((o2hi - o1lo - vonl) / ws)));
        I(o1, o2) <+ ih1 * high * high;
        I(o1, vss) <+ -il1 * low * low;

        // stage two
        x = vsw - V(o1, vss);
        if (x > 0)
            pull = iup * tanh(gmu * x / iup);
        else
            pull = idn * tanh(gmd * x / idn);
        I(o2, vss) <+ -pull + (V(o2, vss) - v2q) / r2 + c2 * ddt(V(o2, vss));
        I(o2, vss) <+ ih2 * `knee((V(o2, vss) - o2hi) / w2) - il2 * `knee((o2lo - V(o2, vss)) / w2);

        // output threshold stage
        span = V(vdd, vss);
        target = span * 0.5 * (1.0 + tanh((V(o2, vss) - vth) / wth));
        tau = tauf + (taur - tauf) * 0.5 * (1.0 + tanh((target - V(n3, vss)) / wtau));
        I(n3, vss) <+ c3 * ((V(n3, vss) - target) / tau + ddt(V(n3, vss)));
        I(out, vss) <+ (V(out, vss) - V(n3, vss)) / rout;
    end
endmodule
