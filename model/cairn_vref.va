// ----------------------------------------------------------------------------
// cairn_vref.va  Behavioural model of the bandgap reference
// ----------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module cairn_vref(vdd, vss, vref, trim4, trim3, trim2, trim1, trim0, pd, ready);
    inout vdd, vss, vref, trim4, trim3, trim2, trim1, trim0, pd, ready;
    electrical vdd, vss, vref, trim4, trim3, trim2, trim1, trim0, pd, ready;

    // Voltage across the two correction stacks, solved by the simulator
    electrical stack;

    // ---- Parameters ---------------------------------------------------------
    // Resistances are in units of R2a, the string above the tap, so the
    // correction current appears as the voltage it drops across R2a.

    // Q2's base-emitter voltage at the core current
    parameter real tnom  = 27;
    parameter real vg    = 1.0     from (0:inf);
    parameter real vbe0  = 0.62    from (0:inf);
    parameter real xti   = 3.0;

    // Emission coefficient and the 1:8 pair. A collector current ratio other
    // than one adds a PTAT part to delta VBE, and vos a constant part.
    parameter real nf    = 1.018   from (0:inf);
    parameter real tnf   = 1.5e-4;
    parameter real area  = 8       from (0:inf);
    parameter real ratio = 1       from (0:inf);
    parameter real vos   = 0;

    // R2a over R1, with the base currents of both sides
    parameter real gain  = 3.2     from (0:inf);
    parameter real tgain = 0;

    // Lower part of R2 and the trim segments
    parameter real r2b   = 1.25    from (0:inf);
    parameter real lsb   = 0.0103  from (0:inf);
    parameter real tlsb  = 0;
    parameter real ron   = 5e-4    from [0:inf);
    parameter real tron  = 0;
    parameter real vth   = 0.55    from (0:inf);
    parameter real vlogic = 0.01   from (0:inf);

    // Correction branch: feed resistor and two stacks of diodes
    parameter real rfb   = 36      from (0:inf);
    parameter real tfb1  = 0;
    parameter real tfb2  = 0;
    parameter real share = 0.5     from (0:1);
    parameter real vstack = 0;
    parameter real nstack = 1     from (0:inf);

    // Line sensitivity and supply current
    parameter real vdd0  = 3.3;
    parameter real line  = 0;
    parameter real idd   = 0       from [0:inf);

    // Power-down: PD is a supply-level input, and the output, the ready pin
    // and the current follow it. The supply monitor's levels are not modelled.
    parameter real idd_pd = 0      from [0:inf);
    parameter real rready = 1e3    from (0:inf);

    real t, dt, vt, n, vbe, dvbe, a, rlow, segment, on, vbranch, u, weight, down;
    integer bit;

    analog begin
        t  = $temperature / (tnom + `P_CELSIUS0);
        dt = $temperature - (tnom + `P_CELSIUS0);
        vt = $vt;
        n  = nf * (1 + tnf * dt);

        // ---- Core ---------------------------------------------------------------
        vbe  = vg - (vg - vbe0) * t - xti * n * vt * ln(t);
        dvbe = n * vt * ln(area * ratio) + vos;
        a    = gain * (1 + tgain * dt) * dvbe;

        // ---- Trim string --------------------------------------------------------
        // A high bit shorts its segment through its switch, so the segment is
        // left in parallel with the switch's on resistance. The pins carry the
        // code less mid code in two's complement, so the MSB's switch is on
        // while trim4 is low.
        rlow = r2b;
        for (bit = 0; bit < 5; bit = bit + 1) begin
            segment = (1 << bit) * lsb * (1 + tlsb * dt);
            case (bit)
                0: on = 1 / (1 + exp(-(V(trim0, vss) - vth) / vlogic));
                1: on = 1 / (1 + exp(-(V(trim1, vss) - vth) / vlogic));
                2: on = 1 / (1 + exp(-(V(trim2, vss) - vth) / vlogic));
                3: on = 1 / (1 + exp(-(V(trim3, vss) - vth) / vlogic));
                default: on = 1 / (1 + exp((V(trim4, vss) - vth) / vlogic));
            endcase
            rlow = rlow + (1 - on) * segment + on * segment * ron * (1 + tron * dt) / (segment + ron * (1 + tron * dt));
        end

        // ---- Correction branch ----------------------------------------------------
        // The stacks conduct the current that the feed resistor passes from the
        // base node to the tap. Each stack unit runs at the correction current
        // over Q2's share of the emitter current, so its voltage follows Q2's.
        vbranch = vbe + a;
        weight  = rfb * (1 + tfb1 * dt + tfb2 * dt * dt);
        u       = share * a * limexp((V(stack) - vstack - 2 * vbe) / (2 * nstack * n * vt));
        I(stack, vss) <+ 1e-3 * (u - (vbranch - V(stack)) / weight);

        // ---- Output ------------------------------------------------------------------
        down = 1 / (1 + exp(-(V(pd, vss) - 0.5 * V(vdd, vss)) / vlogic));
        V(vref, vss) <+ (1 - down) * (vbe + a + rlow * (a + u) + line * (V(vdd, vss) - vdd0));
        I(vdd, vss)  <+ (1 - down) * idd + down * idd_pd;
        I(ready, vss) <+ (V(ready, vss) - (1 - down) * V(vdd, vss)) / rready;
    end
endmodule
