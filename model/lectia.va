// ============================================================================
// lectia.va  behavioural model of the lectia TIA macro
// ============================================================================

`include "constants.vams"
`include "disciplines.vams"

module lectia_va (vdd, vss, pd, vref, iin, out, g80, t20, t80);
    inout vdd, vss, pd, vref, iin, out, g80, t20, t80;
    electrical vdd, vss, pd, vref, iin, out, g80, t20, t80;
    electrical wake, first, lead, second, x20, x80, inn;

    // ------------------------------------------------------------ OTA
    parameter real a0          = 1000      from (1:inf);    // DC gain, V/V
    parameter real f1          = 5e3       from (0:inf);    // dominant pole, Hz
    parameter real f2          = 100e6     from (0:inf);    // second pole, Hz
    parameter real fz          = 1e15      exclude 0;       // zero, Hz; negative in the right half-plane
    parameter real vlin        = 0.1       from (0:inf);    // input pair's linear range, V
    parameter real rout        = 10        from (0:inf);    // output resistance, Ohm
    parameter real vlow        = 0.05      from [0:inf);    // output headroom to vss, V
    parameter real vhigh       = 0.15      from [0:inf);    // output headroom to vdd, V

    // ------------------------------------------------------------ OTA at the second gain
    // Half of Cc is switched out, and the lighter feedback load raises A0.
    parameter real a0_high     = a0        from (1:inf);    // DC gain, V/V
    parameter real f1_high     = 2 * f1    from (0:inf);    // dominant pole, Hz
    parameter real f2_high     = f2        from (0:inf);    // second pole, Hz
    parameter real fz_high     = 2 * fz    exclude 0;       // zero, Hz; negative in the right half-plane

    // ------------------------------------------------------------ feedback and input
    parameter real rf          = 20e3      from (0:inf);    // feedback resistor, Ohm
    parameter real cf          = 1.5e-12   from [0:inf);    // feedback capacitor, F
    parameter real cin         = 0.3e-12   from [0:inf);    // OTA's input and network's end to vss, F

    // ------------------------------------------------------------ feedback and input at the second gain
    parameter real rf_high     = 80e3      from (0:inf);    // feedback resistor, Ohm
    parameter real cf_high     = 0.45e-12  from [0:inf);    // feedback capacitor, F
    parameter real cin_high    = cin       from [0:inf);    // OTA's input and network's end to vss, F

    // ------------------------------------------------------------ gain switches
    parameter real rforce      = 100       from (0:inf);    // base gain's force switch, on, Ohm
    parameter real rforce_high = 100       from (0:inf);    // second gain's force switch, on, Ohm
    parameter real rsense      = 1         from (0:inf);    // sense switch, on, Ohm
    parameter real roff        = 1e12      from (0:inf);    // any switch, off, Ohm
    parameter real vselwidth   = 0.02      from (0:inf);    // width of the select thresholds, fraction of vdd

    // ------------------------------------------------------------ self-test current
    // Cards written before the test current load with these values.
    parameter real itest       = 10e-6     from [0:inf);    // drawn from iin with t20 high, A
    parameter real itest_high  = itest / 4 from [0:inf);    // drawn from iin with t80 high, A

    // ------------------------------------------------------------ wake-up and supply
    parameter real twake       = 50e-9     from (0:inf);    // wake constant, s
    parameter real vpdwidth    = 0.02      from (0:inf);    // width of the pd threshold, fraction of vdd
    parameter real isleep      = 1e-6      from [0:inf);    // supply current in sleep, A
    parameter real iactive     = 270e-6    from [0:inf);    // supply current awake, output current excluded, A
    parameter real rhold       = 1e3       from (0:inf);    // output pull-down in sleep, Ohm

    // ln(1 + exp(x)), written so that it neither overflows nor flattens for a large x
    analog function real softplus;
        input x;
        real x;
        softplus = max(x, 0) + ln(1 + exp(-abs(x)));
    endfunction

    real supply, awake, w, drive, vd, hi, lo, knee;
    real high, gain, speed1, speed2, lag, cshared;
    real test20, test80;


    analog begin
        supply = V(vdd, vss);

        // wake state, 1 awake and 0 asleep
        // The floor on the supply keeps the first Newton step, with every node at 0, finite.
        awake = 1 / (1 + limexp((V(pd, vss) - 0.5 * supply) / (vpdwidth * max(supply, 0.1))));
        I(wake, vss) <+ V(wake, vss) - awake;
        I(wake, vss) <+ ddt(twake * V(wake, vss));
        w = min(max(V(wake, vss), 0), 1);

        // gain select, 1 at the second gain and 0 at the base gain
        high = 1 / (1 + limexp((0.5 * supply - V(g80, vss)) / (vselwidth * max(supply, 0.1))));

        // test selects, 1 while each draws its current
        test20 = 1 / (1 + limexp((0.5 * supply - V(t20, vss)) / (vselwidth * max(supply, 0.1))));
        test80 = 1 / (1 + limexp((0.5 * supply - V(t80, vss)) / (vselwidth * max(supply, 0.1))));

        // The select scales each stage's conductance against its fixed capacitance, which moves a
        // pole without a step of charge. Every ddt keeps a constant factor, because a ddt under a
        // factor that follows the select stalled the time step in transient runs.
        gain   = a0 + high * (a0_high - a0);
        speed1 = 1 + high * (f1_high / f1 - 1);
        speed2 = 1 + high * (f2_high / f2 - 1);
        lag    = 1 + high * (fz / fz_high - 1);

        // first stage: limited transconductance into the dominant pole
        // The stage variables are output voltages to vss. In sleep they are held at vss with the
        // output, so that on release the output slews up from vss as the transistors' does.
        vd = V(vref, inn);
        drive = gain * w * vlin * tanh(vd / vlin);
        I(first, vss) <+ speed1 * (V(first, vss) - V(vref, vss) - drive);
        I(first, vss) <+ ddt(V(first, vss) / (`M_TWO_PI * f1));
        I(first, vss) <+ (1 - w) * 1e3 * V(first, vss);

        // The first stage stops where the output meets a rail, so that it does not wind up in
        // overload. The clamp conducts softly past each bound.
        hi = supply - vhigh;
        lo = vlow;
        knee = 0.01;
        I(first, vss) <+ 1e3 * knee * (softplus((V(first, vss) - hi) / knee)
                                     - softplus((lo - V(first, vss)) / knee));

        // second pole and zero
        // lead is the zero's term of the base gain, in volts
        I(lead, vss) <+ V(lead, vss) - ddt(V(first, vss) / (`M_TWO_PI * fz));
        I(second, vss) <+ speed2 * (V(second, vss) - V(first, vss) - lag * V(lead, vss));
        I(second, vss) <+ ddt(V(second, vss) / (`M_TWO_PI * f2));
        I(second, vss) <+ (1 - w) * 1e3 * V(second, vss);

        // output stage, fed from vdd, and the sleep pull-down
        I(vdd, out) <+ w * (V(second, vss) - V(out, vss)) / rout;
        I(out, vss) <+ (1 - w) * V(out, vss) / rhold;

        // feedback networks, each from out to its own end
        I(out, x20) <+ V(out, x20) / rf + ddt(cf * V(out, x20));
        I(out, x80) <+ V(out, x80) / rf_high + ddt(cf_high * V(out, x80));

        // force switches from each end to the pin, and sense switches to the OTA's input
        I(x20, iin) <+ ((1 - high) / rforce + 1 / roff) * V(x20, iin);
        I(x80, iin) <+ (high / rforce_high + 1 / roff) * V(x80, iin);
        I(x20, inn) <+ ((1 - high) / rsense + 1 / roff) * V(x20, inn);
        I(x80, inn) <+ (high / rsense + 1 / roff) * V(x80, inn);

        // self-test current, drawn out of the pin like the input
        I(iin, vss) <+ w * (test20 * itest + test80 * itest_high);

        // input capacitance
        // What one gain adds over the other sits at that network's end.
        cshared = min(cin, cin_high);
        I(inn, vss) <+ ddt(cshared * V(inn, vss));
        I(x20, vss) <+ ddt((cin - cshared) * V(x20, vss));
        I(x80, vss) <+ ddt((cin_high - cshared) * V(x80, vss));

        // bias and logic supply current
        I(vdd, vss) <+ isleep + w * (iactive - isleep);
    end
endmodule
