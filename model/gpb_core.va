// ============================================================================
//  gpb_core.va    behavioural model of pad clamps and buffer
// ============================================================================
`include "constants.vams"
`include "disciplines.vams"

module gpb_core(PAD, OUT, IBIAS, PD, FASTCHG, BIASOK, VDD, VSS);
    inout  PAD, VDD, VSS;
    output OUT, BIASOK;
    input  IBIAS, PD, FASTCHG;
    electrical PAD, OUT, IBIAS, PD, FASTCHG, BIASOK, VDD, VSS;
    electrical integ, stage2;

    // ------------------------------------------------------------------------
    //  Parameters
    // ------------------------------------------------------------------------
    // pad
    parameter real cpad    = 170e-15 from [0:inf);   // F, pad capacitance
    parameter real tleak   = 358.15  from (0:inf);   // K, temperature of the leakage values below

    // Each clamp leaks isat * tanh(v / vsat) + g * v with v across it. Both
    // terms follow exp(t1 u + t2 u^2) in u = 1 / tleak - 1 / T, because the
    // channel and junction parts have different activation energies.
    parameter real isn     = 0.1e-9  from [0:inf);   // A, clamp_n saturated leakage
    parameter real vsn     = 0.06    from (0:inf);   // V, clamp_n saturation voltage, scales with T
    parameter real gn      = 0.05e-9 from [0:inf);   // S, clamp_n conductance
    parameter real isn1    = 6000;                   // K, clamp_n isat, first order
    parameter real isn2    = 0;                      // K^2, clamp_n isat, second order
    parameter real gn1     = 6000;                   // K, clamp_n g, first order
    parameter real gn2     = 0;                      // K^2, clamp_n g, second order
    parameter real isp     = 1e-12   from [0:inf);   // A, clamp_p saturated leakage
    parameter real vsp     = 0.05    from (0:inf);   // V, clamp_p saturation voltage, scales with T
    parameter real gp      = 5e-12   from [0:inf);   // S, clamp_p conductance
    parameter real isp1    = 10000;                  // K, clamp_p isat, first order
    parameter real isp2    = 0;                      // K^2, clamp_p isat, second order
    parameter real gp1     = 0;                      // K, clamp_p g, first order
    parameter real gp2     = 0;                      // K^2, clamp_p g, second order

    // input pairs
    parameter real fun     = 5e6     from (0:inf);   // Hz, unity-gain frequency, NMOS pair alone
    parameter real fup     = 5e6     from (0:inf);   // Hz, unity-gain frequency, PMOS pair alone
    parameter real vonn    = 0.45                ;   // V, input level at which the NMOS pair is half on
    parameter real vonp    = 1.35                ;   // V, input level at which the PMOS pair is half on
    parameter real vwn     = 0.04    from (0:inf);   // V, width of the NMOS pair turn-on
    parameter real vwp     = 0.04    from (0:inf);   // V, width of the PMOS pair turn-on

    // second pole, zero and slew
    parameter real fp2n    = 30e6    from (0:inf);   // Hz, second pole, NMOS pair alone
    parameter real fp2p    = 30e6    from (0:inf);   // Hz, second pole, PMOS pair alone
    parameter real fz      = 0       from [0:inf);   // Hz, loop zero while the NMOS pair conducts (0 for none)
    parameter real vonz    = 0                ;   // V, input level from which the zero and fp2n act
    parameter real srrise  = 3e6     from (0:inf);   // V/s, rising slew rate into 5 pF
    parameter real srfall  = 3e6     from (0:inf);   // V/s, falling slew rate into 5 pF

    // output and power-down
    parameter real vomin   = 0.02                ;   // V, lowest output above VSS
    parameter real vomax   = 1.78                ;   // V, highest output above VSS
    parameter real vsoft   = 2e-3    from (0:inf);   // V, corner width of the output limits
    parameter real rout    = 10      from (0:inf);   // Ohm, output resistance inside the loop
    parameter real rpd     = 3e3     from (0:inf);   // Ohm, output pull-down while PD is high
    parameter real iq      = 40e-6   from [0:inf);   // A, output quiescent current
    parameter real rbias   = 60e3    from (0:inf);   // Ohm, IBIAS input to VSS
    parameter real rbiasoff = 1e12   from (0:inf);   // Ohm, IBIAS input to VSS while PD is high
    parameter real ibiasok = 4.53e-6 from (0:inf);   // A, IBIAS at which BIASOK rises, tt
    parameter real vbiasok = 1.49    from (0:inf);   // V, supply at which BIASOK rises
    parameter real twind   = 1e-9    from (0:inf);   // s, recovery of the integrator beyond the output range

    // Internal nodes carry volts. cnorm scales their currents so that the
    // simulator tolerances act on them as on the pad and output.
    localparam real cnorm = 1e-9;

    real vpad, vout, vdd, err, level_n, level_p, level_z, wu, share_n, tau2, rate, limit, target;
    real enable, bias_ok, on, iout, source, sink, scale;
    real kelvin, u, clamp_n, clamp_p;

    // smooth max(u, 0) of width w
    analog function real softplus;
        input u, w;
        real u, w;
        begin
            if (u > 0)
                softplus = u + w * ln(1 + exp(-u / w));
            else
                softplus = w * ln(1 + exp(u / w));
        end
    endfunction

    analog function real logistic;
        input u;
        real u;
        begin
            if (u > 0)
                logistic = 1 / (1 + exp(-u));
            else
                logistic = exp(u) / (1 + exp(u));
        end
    endfunction

    analog begin
        vpad = V(PAD, VSS);
        vout = V(OUT, VSS);
        vdd  = V(VDD, VSS);

        // ---------------------------------------------------------------------
        //  Pad
        // ---------------------------------------------------------------------
        // clamp_n sinks into VSS and clamp_p sources from VDD
        kelvin  = $temperature;
        u       = 1 / tleak - 1 / kelvin;
        clamp_n = isn * exp(isn1 * u + isn2 * u * u) * tanh(vpad * tleak / (vsn * kelvin))
                  + gn * exp(gn1 * u + gn2 * u * u) * vpad;
        clamp_p = isp * exp(isp1 * u + isp2 * u * u) * tanh((vdd - vpad) * tleak / (vsp * kelvin))
                  + gp * exp(gp1 * u + gp2 * u * u) * (vdd - vpad);
        I(PAD, VSS) <+ clamp_n + cpad * ddt(vpad);
        I(VDD, PAD) <+ clamp_p;

        // ---------------------------------------------------------------------
        //  Bias and power-down
        // ---------------------------------------------------------------------
        // The bias lines are taken as charged, so FASTCHG has no effect and
        // the output starts to slew as soon as PD falls.
        // IBIAS is cut from its diode while PD is high, so the pin then takes
        // almost nothing and rises to the reference's compliance.
        enable  = logistic((0.5 * vdd - V(PD, VSS)) / 0.02);
        I(IBIAS, VSS) <+ enable * V(IBIAS, VSS) / rbias + V(IBIAS, VSS) / rbiasoff;
        bias_ok = logistic((V(IBIAS, VSS) / rbias - ibiasok) / (0.05 * ibiasok))
                  * logistic((vdd - vbiasok) / 0.01);
        on      = enable * bias_ok;
        V(BIASOK, VSS) <+ bias_ok * enable * vdd;

        // ---------------------------------------------------------------------
        //  Input pairs
        // ---------------------------------------------------------------------
        // Each pair conducts while either of its gates (PAD, OUT) is in its range.
        level_n = 1 - (1 - logistic((vpad - vonn) / vwn)) * (1 - logistic((vout - vonn) / vwn));
        level_p = 1 - (1 - logistic((vonp - vpad) / vwp)) * (1 - logistic((vonp - vout) / vwp));
        wu = `M_TWO_PI * (fun * level_n + fup * level_p);

        // The zero and the NMOS second pole show only above vonz, which at
        // ff_hot lies far above the NMOS pair's turn-on.
        level_z = 1 - (1 - logistic((vpad - vonz) / vwn)) * (1 - logistic((vout - vonz) / vwn));
        share_n = `M_TWO_PI * fun * level_n / wu;

        // ---------------------------------------------------------------------
        //  Slew-limited integrator
        // ---------------------------------------------------------------------
        err  = vpad - vout;
        limit = (err > 0) ? srrise : srfall;
        rate  = limit * tanh(wu * err / limit);

        // The integrator is pulled back once it passes the output range,
        // so that it does not wind up while the pad is beyond it.
        target = V(integ, VSS) - softplus(V(integ, VSS) - vomax, vsoft)
                 + softplus(vomin - V(integ, VSS), vsoft);
        I(integ, VSS) <+ cnorm * (ddt(V(integ, VSS)) - on * rate
                                  + (V(integ, VSS) - target) / twind
                                  + (1 - on) * V(integ, VSS) / twind);

        // ---------------------------------------------------------------------
        //  Zero and second pole
        // ---------------------------------------------------------------------
        // The zero comes with the NMOS pair, as a share of the slewing
        // current fed forward past the Miller integrator.
        if (fz > 0)
            target = target + on * level_n * level_z * rate / (`M_TWO_PI * fz);

        // second pole weighted by each pair's share of the bandwidth
        tau2 = (share_n * level_z / fp2n + (1 - share_n * level_z) / fp2p) / `M_TWO_PI;
        I(stage2, VSS) <+ cnorm * (tau2 * ddt(V(stage2, VSS)) + V(stage2, VSS) - target);

        // ---------------------------------------------------------------------
        //  Output stage
        // ---------------------------------------------------------------------
        // The output current is split between the rails around the quiescent
        // current, as in the class-AB pair, so that VDD carries what OUT sources.
        iout   = on * (V(stage2, VSS) - vout) / rout;
        scale  = 2 * iq + 1e-9;
        source = 0.5 * (iout + sqrt(iout * iout + scale * scale));
        sink   = source - iout;
        I(VDD, OUT) <+ source;
        I(OUT, VSS) <+ sink + (1 - on) * vout / rpd;
    end
endmodule
