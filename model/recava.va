// Recava: behavioural model of the whole reference (core, bias loop, OTA, buffer), continuous-time only.
// Fitted from 0 to 70 C (the block runs and the comparison of bench `model`); outside that range it is an
// extrapolation: bench `model` prints it against the transistors at -40 and 125 C as a record.
//
//   vref's target  vt   = s(vdd, mode) * min(vc + v_os(mode, T), vdd)
//   vc   = V0 + a1*(T - T0) + a2*(T - T0)^2                       threshold difference of M2 and M3 (the core)
//        + (m0 + m1*(T - T0)) * (k*T/q) * ln(N(code) / N_ref)      the unit count's weak-inversion law
//        + lambda * (V(vdd) - 1.8)                                   the supply term
//   N(code) = N0 + w*code,  code = trim0 + 2*trim1 + 4*trim2 + 8*trim3 + 16*trim4 (levels read from the pins)
//   v_os(mode, T) = vos_s + dvos_s*(T - T0)   in slow mode (mode low)
//                 = vos_f + dvos_f*(T - T0)   in fast mode (mode high)
//   s(vdd, mode)  = (1 + tanh((V(vdd) - vdo)/vdw + atanh(0.98))) / 2      the supply-valid step (design review D3)
//                 s = 0.99 at vdo; vdo and vdw (per mode) are placed so that the model's vref leaves 1 % and 10 %
//                 of its value at the corner's supply where the IP's does. The 1 % point is the IP's drop-out (tt:
//                 0.85 V slow, 0.82 V fast); vdo lies about 14 mV below it, the law's supply term taking the rest.
//                 min() is a smooth minimum (within 0.2 uV at 1.8 V): vt stays below vdd, and vt = 0 at vdd = 0.
//
// The output (design review G4, D4, E5): an error integrator drives an output stage, as the two-stage buffer does.
//   node y, the integrator:  tau_i * dy/dt = (vt - vref) - k * (y - vt),   tau_i = tau / (1 - m),  k = m / (1 - m)
//   the output stage:        i = F(gout * (y - vref)) + gres * (vt - vref)     (the current out of vref)
//   F(z) = -isnk + (isrc + isnk) / (1 + (isrc/isnk) * exp(-z/ie)),   ie = isrc * isnk / (isrc + isnk)
// with m = gout * rout (below 1). F is a logistic from the sink limit -isnk to the source limit isrc with F(0) = 0 and
// slope 1 there. What each fitted figure is:
//   rout   the closed-loop output resistance at small DC loads: vref = vt - rout * i (the leak k sets it); a DC load
//          i moves vref by rout * F^-1(i), so the DC curve is the logistic of the load run
//   isrc, isnk   the saturation currents each way (the buffer's current with vref forced 50 mV from its unloaded
//          level); the DC load at which vref collapses
//   tau    the closed loop's time constant: with no capacitance on vref the output follows vt as 1/(1 + s*tau)
//   gout   the output stage's transconductance: with C on vref the closed loop is
//          1/(1 + s*(tau + rout*C) + s^2*tau*C/gout), a load step recovers through the same two poles (a kick of
//          charge on vref comes back with them, not at the current limit's slew), and the sourced current slews
//          at most at isrc
// tau and gout come from the two-pole fit of the transistors' closed-loop AC response with the 2 pF load (its -3 dB
// and -90 degree frequencies), rout and the limits from a load run. rout, the limits, tau and gout each move with
// temperature as exp(ea/k * (1/T0 - 1/T)) (slow mode's source limit follows the leakage floor, ea near 0.5 eV;
// slow mode's rout is about 290 k, 52 k and 6 k at 0, 27 and 70 C, tt, as the output stage's current moves).
//
// Supply current: the current the output sources comes from vdd, the current it sinks goes to vss; the model
// draws its quiescent current iq(mode, T) = iq_x * exp(eaiq_x/k * (1/T0 - 1/T)) from vdd to vss, fitted at code 11111
// (the most current, the datasheet's supply table) at 0 and 70 C (27 C held out): slow mode's follows the leakage
// that biases the core (ea about 0.5 eV). It does not move with the code; below the drop-out it falls with s.
//
// Junction clamps (design review G5): vref is clamped to vss and to vdd by diodes (isat, nclamp: the output
// devices' drain junctions), and the output keeps a residual conductance gres toward vt, so a DC load past either
// limit has an operating point with vref within a diode drop of a rail.
//
// Not modelled: start-up and supply loss in time (the IP takes milliseconds to start; the model follows the supply
// within tau), the core's own settling after a trim write or a supply step (milliseconds at ss and 0 C: the code and
// the supply act on vt at once, and the output follows within tau), noise, supply rejection beyond the DC term, the
// mode-edge charge, the quiescent current's code dependence. Below the drop-out vt is the smooth step above, not the IP's own low-supply behaviour; the current
// limits do not fall with the supply.
//
// The bench `model` (recava/bench_model.py) fits every parameter marked "fit" at each corner from block runs:
//   core run:   recava_core (extracted) with its wells, alone, in DC at five codes, five temperatures and three
//               supplies: V0, a1, a2, m0, m1, lambda
//   buffer run: recava_buf with recava_bias and recava_ota, inp driven at the core's level, in DC and AC in each
//               mode: vos_s, dvos_s, vos_f, dvos_f, and tau_s, eatau_s, gout_s, eagout_s (and the same for fast
//               mode) from the AC runs at 0 and 70 C (27 C held out)  (design review R6)
//   load run:   the same blocks with vref forced 20 uV and 50 mV each side of its unloaded level, at 0 and 70 C
//               (27 C held out), in each mode: rout_s, earout_s, isrc_s, easrc_s, isnk_s, easnk_s, and the same
//               for fast mode
//   supply run: the whole IP at code 10000, its supply swept down from the corner's, in each mode: vdo_s, vdw_s,
//               vdo_f, vdw_f; and the whole IP at code 11111 at 0 and 70 C in each mode: iq_s, eaiq_s, iq_f, eaiq_f
// N0, w and N_ref are the design's own numbers (the core's schematic), not fitted; isat, nclamp and gres are
// stated, not fitted. The defaults are the typical card, model/recava_tt.card (`make model-card`);
// tests/test_model_card.py fails when they differ.
// No cross, timer, transition, idtmod or absdelay: the logic levels are read by smooth steps.

`include "constants.vams"
`include "disciplines.vams"

module recava(vdd, vss, vref, mode, trim0, trim1, trim2, trim3, trim4);
    inout vdd, vss, vref, mode, trim0, trim1, trim2, trim3, trim4;
    electrical vdd, vss, vref, mode, trim0, trim1, trim2, trim3, trim4;
    electrical y;                                   // the error integrator's output (the buffer's first stage)

    parameter real t0       = 27;                           // C, the reference temperature of every term
    parameter real n0       = 22 from [1:inf);              // core: fixed leakage units (recava_core)
    parameter real w        = 1 from (0:inf);               // core: units per LSB
    parameter real nref     = 38 from (0:inf);              // core: N at code 10000, where the code law is zero
    parameter real v0       = 0.2595283263;                 // fit, core run: vc at t0, N_ref, 1.8 V (V)
    parameter real a1       = 7.828185816e-06;              // fit, core run: slope of vc at N_ref (V/K)
    parameter real a2       = -7.986842868e-08;             // fit, core run: curvature of vc at N_ref (V/K^2)
    parameter real m0       = 1.362355893;                  // fit, core run: slope factor of the code law at t0
    parameter real m1       = 0.002538300491;               // fit, core run: its change with temperature (1/K)
    parameter real lambda   = 0.0004803333333;              // fit, core run: supply term (V/V)
    parameter real vos_s    = 0.0004242737805;              // fit, buffer run: buffer offset in slow mode at t0 (V)
    parameter real dvos_s   = 1.193292683e-06;              // fit, buffer run: its drift (V/K)
    parameter real vos_f    = 0.000444022561;               // fit, buffer run: buffer offset in fast mode at t0 (V)
    parameter real dvos_f   = 5.615853659e-07;              // fit, buffer run: its drift (V/K)
    parameter real rout_s   = 52784.31662 from (0:inf);     // fit, load run: closed-loop output resistance, slow (ohm)
    parameter real earout_s = -0.4430584379;                // fit, load run: its activation energy (eV)
    parameter real rout_f   = 538.164018 from (0:inf);     // fit, load run: closed-loop output resistance, fast (ohm)
    parameter real earout_f = 0.006180265117;               // fit, load run: its activation energy (eV)
    parameter real tau_s    = 3.679822532e-05 from (0:inf); // fit, buffer run: closed-loop time constant, slow (s)
    parameter real eatau_s  = -0.4603905085;                // fit, buffer run: its activation energy (eV)
    parameter real tau_f    = 3.7420311e-07 from (0:inf);  // fit, buffer run: closed-loop time constant, fast (s)
    parameter real eatau_f  = -0.008345344238;              // fit, buffer run: its activation energy (eV)
    parameter real gout_s   = 2.441205444e-07 from (0:inf); // fit, buffer run: output stage's transconductance, slow (S)
    parameter real eagout_s = 0.4238982704;                 // fit, buffer run: its activation energy (eV)
    parameter real gout_f   = 2.024150968e-05 from (0:inf); // fit, buffer run: output stage's transconductance, fast (S)
    parameter real eagout_f = -0.00895241474;              // fit, buffer run: its activation energy (eV)
    parameter real vdo_s    = 0.8460450641 from (0:inf);    // fit, supply run: supply-valid step at 0.99, slow (V)
    parameter real vdw_s    = 0.1439739464 from (0:inf);    // fit, supply run: width of the supply-valid step, slow (V)
    parameter real vdo_f    = 0.8267102404 from (0:inf);     // fit, supply run: supply-valid step at 0.99, fast (V)
    parameter real vdw_f    = 0.1283348156 from (0:inf);    // fit, supply run: width of the supply-valid step, fast (V)
    parameter real isrc_s   = 6.941758591e-09 from (0:inf); // fit, load run: source limit in slow mode at t0 (A)
    parameter real easrc_s  = 0.4930584921;                 // fit, load run: its activation energy (eV)
    parameter real isnk_s   = 5.149878822e-05 from (0:inf); // fit, load run: sink limit in slow mode at t0 (A)
    parameter real easnk_s  = -0.02489069787;               // fit, load run: its activation energy (eV)
    parameter real isrc_f   = 9.600441687e-07 from (0:inf); // fit, load run: source limit in fast mode at t0 (A)
    parameter real easrc_f  = 0.009411046153;               // fit, load run: its activation energy (eV)
    parameter real isnk_f   = 7.978713198e-05 from (0:inf); // fit, load run: sink limit in fast mode at t0 (A)
    parameter real easnk_f  = -0.06056070723;               // fit, load run: its activation energy (eV)
    parameter real iq_s     = 9.514996247e-09 from (0:inf); // fit, supply run: quiescent current, slow, code 11111 (A)
    parameter real eaiq_s   = 0.4929058284;                 // fit, supply run: its activation energy (eV)
    parameter real iq_f     = 1.356217266e-06 from (0:inf); // fit, supply run: quiescent current, fast, code 11111 (A)
    parameter real eaiq_f   = 0.01094891257;                // fit, supply run: its activation energy (eV)
    parameter real isat     = 1e-15 from (0:inf);           // clamps: saturation current of each diode (A); stated,
                                                            // not fitted: twice a limit puts vref 0.4 to 0.65 V
                                                            // past its rail (tests/test_model_compiled.py)
    parameter real nclamp   = 1 from (0:inf);               // clamps: emission coefficient
    parameter real gres     = 1e-11 from [0:inf);           // residual output conductance (S): 2.6 pA with vref on
                                                            // vss, 0.04 % of the slow source limit at 27 C
    parameter real vstep    = 0.02 from (0:inf);            // width of the smooth logic steps on mode and trim pins (V)
    parameter real veps     = 1e-3 from (0:inf);            // rounding of the smooth min(vt, vdd) (V)
    parameter real ieps     = 1e-13 from (0:inf);           // rounding of the output current's split (A)

    real dt, ut, vd, code, n, fast, vc, vos, vl, vs, sv, vt, arr, rout, tau, gout, isrc, isnk, ie, mg, iq, z, iout, ipos;

    analog function real high;                      // 0..1: how far the pin sits above half the supply
        input v, vdd_, width;
        real v, vdd_, width;
        high = 0.5 * (1 + tanh((v - 0.5 * vdd_) / width));
    endfunction

    analog begin
        dt = $temperature - (t0 + `P_CELSIUS0);
        ut = `P_K * $temperature / `P_Q;
        vd = V(vdd, vss);
        code = high(V(trim0, vss), vd, vstep) + 2 * high(V(trim1, vss), vd, vstep)
             + 4 * high(V(trim2, vss), vd, vstep) + 8 * high(V(trim3, vss), vd, vstep)
             + 16 * high(V(trim4, vss), vd, vstep);
        n = n0 + w * code;
        fast = high(V(mode, vss), vd, vstep);

        vc = v0 + a1 * dt + a2 * dt * dt + (m0 + m1 * dt) * ut * ln(n / nref) + lambda * (vd - 1.8);
        vos = (1 - fast) * (vos_s + dvos_s * dt) + fast * (vos_f + dvos_f * dt);
        vl = vc + vos;
        // held below the supply (smooth min), then gated by the supply-valid step
        vs = 0.5 * (vl + vd - sqrt((vl - vd) * (vl - vd) + veps * veps));
        sv = 0.5 * (1 + tanh((vd - ((1 - fast) * vdo_s + fast * vdo_f)) / ((1 - fast) * vdw_s + fast * vdw_f)
                             + atanh(0.98)));
        vt = sv * vs;

        // tau, the output resistance, gout, the current limits and iq at this temperature: ea/k * (1/T0 - 1/T)
        arr = (`P_Q / `P_K) * (1 / (t0 + `P_CELSIUS0) - 1 / $temperature);
        tau = (1 - fast) * tau_s * exp(eatau_s * arr) + fast * tau_f * exp(eatau_f * arr);
        rout = 1 / ((1 - fast) / (rout_s * exp(earout_s * arr)) + fast / (rout_f * exp(earout_f * arr)));
        gout = (1 - fast) * gout_s * exp(eagout_s * arr) + fast * gout_f * exp(eagout_f * arr);
        isrc = (1 - fast) * isrc_s * exp(easrc_s * arr) + fast * isrc_f * exp(easrc_f * arr);
        isnk = (1 - fast) * isnk_s * exp(easnk_s * arr) + fast * isnk_f * exp(easnk_f * arr);
        iq = (1 - fast) * iq_s * exp(eaiq_s * arr) + fast * iq_f * exp(eaiq_f * arr);
        ie = isrc * isnk / (isrc + isnk);
        mg = gout * rout;                           // below 1 (the fit checks it)

        // the error integrator (1 S against tau_i farads): tau_i dy/dt = (vt - vref) - k (y - vt)
        I(y, vss) <+ tau / (1 - mg) * ddt(V(y, vss));
        I(y, vss) <+ mg / (1 - mg) * (V(y, vss) - vt) - (vt - V(vref, vss));
        // the output stage: the logistic limit of gout (y - vref), and the residual conductance
        z = gout * (V(y, vss) - V(vref, vss));
        iout = -isnk + (isrc + isnk) * 0.5 * (1 + tanh(0.5 * (z / ie + ln(isnk / isrc)))) + gres * (vt - V(vref, vss));
        // what it sources comes from vdd, what it sinks goes to vss (a smooth split of iout)
        ipos = 0.5 * (iout + sqrt(iout * iout + ieps * ieps));
        I(vdd, vref) <+ ipos;
        I(vref, vss) <+ ipos - iout;
        // the quiescent current, zero at vdd = 0
        I(vdd, vss) <+ iq * sv * tanh(vd / vstep);
        // the output's junction clamps to the rails
        I(vss, vref) <+ isat * (limexp(V(vss, vref) / (nclamp * ut)) - 1);
        I(vref, vdd) <+ isat * (limexp(V(vref, vdd) / (nclamp * ut)) - 1);
    end
endmodule
