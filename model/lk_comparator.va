// Behavioural model of lonknob: two clamped stages and the output threshold stage.
`include "disciplines.vams"
`include "constants.vams"

// ln(1 + exp(x)), written so that no exponential overflows
`define softplus(x) (max((x), 0.0) + ln(1.0 + exp(-abs(x))))
// smooth step from 0 to 1 around x = 0
`define step(x, w) (0.5 * (1.0 + tanh((x) / (w))))

module lk_comparator(inp, inm, out, o1, o2, vdd, vss);
    inout inp, inm, out, o1, o2, vdd, vss;
    electrical inp, inm, out, o1, o2, vdd, vss;
    electrical n3;

    // STAGE ONE: tanh-limited transconductor into r1 || c1, o1 falls when inp rises
    parameter real vos = 0.0;                 // input offset, the DC trip point (V)
    parameter real gm1 = 200e-6 from (0:inf);
    parameter real i1 = 20e-6 from (0:inf);   // tail current, the limit (A)
    parameter real r1 = 400e3 from (0:inf);
    parameter real c1 = 100e-15 from (0:inf);
    parameter real vsw = 0.7;                 // o1 at the trip point, where stage two holds o2 at vth (V)

    // o1's clamps, exponential in o1's distance from o2 as the devices are below
    // threshold: the high clamp a diode from o1 into o2 (ih1 at dh, an e-fold
    // every nh), the low one a follower into o1 gated by o2 (il1 at dl, nl)
    parameter real dh = 0.9, nh = 0.05 from (0:inf), ih1 = 10e-6 from [0:inf);
    parameter real dl = 1.0, nl = 0.05 from (0:inf), il1 = 10e-6 from [0:inf);

    // STAGE TWO: pull-up (the s2 DAC, iup) and pull-down (the NMOS, idn) into r2 || c2
    parameter real gmu = 100e-6 from (0:inf), gmd = 100e-6 from (0:inf);
    parameter real iup = 9e-6 from (0:inf), idn = 50e-6 from (0:inf);
    parameter real wx = 0.005 from (0:inf);   // blend of the two sides (V)
    parameter real r2 = 500e3 from (0:inf);
    parameter real c2 = 50e-15 from (0:inf);
    parameter real vth = 0.7;                 // o2 at the trip point, the output stage's threshold (V)
    // o2's clamps at its levels o2lo and o2hi, carrying il2 and ih2 there
    parameter real o2lo = 0.1, o2hi = 1.6;
    parameter real il2 = 1e-6 from [0:inf), ih2 = 1e-6 from [0:inf);
    parameter real w2 = 0.02 from (0:inf);

    // OUTPUT: threshold on o2, then an RC state with its own rise and fall times
    parameter real wth = 0.02 from (0:inf);
    parameter real taur = 1e-9 from (0:inf), tauf = 1e-9 from (0:inf);
    parameter real wtau = 0.1 from (0:inf);   // rise or fall time by the sign of target - V(n3)
    parameter real c3 = 1e-12 from (0:inf);
    parameter real rout = 100 from (0:inf);

    real vd, x, pull, high, low, target, tau;

    analog begin
        // STAGE ONE
        vd = V(inp, inm) - vos;
        I(o1, vss) <+ i1 * tanh(gm1 * vd / i1) + (V(o1, vss) - vsw) / r1 + c1 * ddt(V(o1, vss));
        high = limexp((V(o1, o2) - dh) / nh);
        low = limexp((V(o2, o1) - dl) / nl);
        I(o1, o2) <+ ih1 * high;
        I(o1, vss) <+ -il1 * low;

        // STAGE TWO
        x = vsw - V(o1, vss);
        pull = `step(x, wx) * iup * tanh(gmu * x / iup) + (1.0 - `step(x, wx)) * idn * tanh(gmd * x / idn);
        I(o2, vss) <+ -pull + (V(o2, vss) - vth) / r2 + c2 * ddt(V(o2, vss));
        I(o2, vss) <+ (ih2 * `softplus((V(o2, vss) - o2hi) / w2) - il2 * `softplus((o2lo - V(o2, vss)) / w2)) / ln(2.0);

        // OUTPUT
        target = V(vdd, vss) * `step(V(o2, vss) - vth, wth);
        tau = tauf + (taur - tauf) * `step(target - V(n3, vss), wtau);
        I(n3, vss) <+ c3 * ((V(n3, vss) - target) / tau + ddt(V(n3, vss)));
        I(out, vss) <+ (V(out, vss) - V(n3, vss)) / rout;
    end
endmodule
