// ============================================================================
// lectia.va  behavioural model of the lectia TIA macro
// ============================================================================

`include "constants.vams"
`include "disciplines.vams"

module lectia_va (vdd, vss, pd, vref, iin, out);
    inout vdd, vss, pd, vref, iin, out;
    electrical vdd, vss, pd, vref, iin, out;
    electrical wake, first, second;

    // ------------------------------------------------------------ OTA
    parameter real a0      = 1000     from (1:inf);    // DC gain, V/V
    parameter real f1      = 5e3      from (0:inf);    // dominant pole, Hz
    parameter real f2      = 100e6    from (0:inf);    // second pole, Hz
    parameter real fz      = 1e15     exclude 0;       // zero, Hz; negative in the right half-plane
    parameter real vlin    = 0.1      from (0:inf);    // input pair's linear range, V
    parameter real rout    = 10       from (0:inf);    // output resistance, Ohm
    parameter real vlow    = 0.05     from [0:inf);    // output headroom to vss, V
    parameter real vhigh   = 0.15     from [0:inf);    // output headroom to vdd, V

    // ------------------------------------------------------------ feedback and input
    parameter real rf      = 20e3     from (0:inf);    // feedback resistor, Ohm
    parameter real cf      = 1.5e-12  from [0:inf);    // feedback capacitor, F
    parameter real cin     = 0.3e-12  from [0:inf);    // input node to vss, line excluded, F

    // ------------------------------------------------------------ wake-up and supply
    parameter real twake   = 50e-9    from (0:inf);    // wake constant, s
    parameter real vpdwidth = 0.02    from (0:inf);    // width of the pd threshold, fraction of vdd
    parameter real isleep  = 1e-6     from [0:inf);    // supply current in sleep, A
    parameter real iactive = 270e-6   from [0:inf);    // supply current awake, output current excluded, A
    parameter real rhold   = 1e3      from (0:inf);    // output pull-down in sleep, Ohm

    real supply, awake, w, drive, vd, hi, lo, knee;


    analog begin
        supply = V(vdd, vss);

        // wake state, 1 awake and 0 asleep
        // The floor on the supply keeps the first Newton step, with every node at 0, finite.
        awake = 1 / (1 + limexp((V(pd, vss) - 0.5 * supply) / (vpdwidth * max(supply, 0.1))));
        I(wake, vss) <+ V(wake, vss) - awake;
        I(wake, vss) <+ ddt(twake * V(wake, vss));
        w = min(max(V(wake, vss), 0), 1);

        // first stage: limited transconductance into the dominant pole
        // The stage variables are output voltages to vss. In sleep they are held at vss with the
        // output, so that on release the output slews up from vss as the transistors' does.
        vd = V(vref, iin);
        drive = a0 * w * vlin * tanh(vd / vlin);
        I(first, vss) <+ V(first, vss) - V(vref, vss) - drive;
        I(first, vss) <+ ddt(V(first, vss) / (`M_TWO_PI * f1));
        I(first, vss) <+ (1 - w) * 1e3 * V(first, vss);

        // The first stage stops where the output meets a rail, so that it does not wind up in
        // overload. The clamp conducts softly past each bound.
        hi = supply - vhigh;
        lo = vlow;
        knee = 0.01;
        I(first, vss) <+ 1e3 * knee * (ln(1 + limexp((V(first, vss) - hi) / knee))
                                     - ln(1 + limexp((lo - V(first, vss)) / knee)));

        // second pole and zero
        I(second, vss) <+ V(second, vss) - V(first, vss) - ddt(V(first, vss)) / (`M_TWO_PI * fz);
        I(second, vss) <+ ddt(V(second, vss) / (`M_TWO_PI * f2));
        I(second, vss) <+ (1 - w) * 1e3 * V(second, vss);

        // output stage, fed from vdd, and the sleep pull-down
        I(vdd, out) <+ w * (V(second, vss) - V(out, vss)) / rout;
        I(out, vss) <+ (1 - w) * V(out, vss) / rhold;

        // feedback network and input node
        I(out, iin) <+ V(out, iin) / rf + ddt(cf * V(out, iin));
        I(iin, vss) <+ ddt(cin * V(iin, vss));

        // bias and logic supply current
        I(vdd, vss) <+ isleep + w * (iactive - isleep);
    end
endmodule
