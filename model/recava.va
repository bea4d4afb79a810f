// Recava: behavioural model of the whole reference (core, bias loop, OTA, buffer), continuous-time only.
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
// The output follows vt with the buffer's closed-loop settling time constant tau(mode, T) (node x), and drives vref
// through a current limit (design review D4, E5): with u = V(x) - V(vref) the current out of vref is
//   i(u) = -isnk + (isrc + isnk) / (1 + (isrc/isnk) * exp(-u/ve)),   ve = rout * isrc * isnk / (isrc + isnk)
// a logistic from the sink limit -isnk to the source limit isrc, zero at u = 0 with slope 1/rout(mode, T) there:
// the buffer's closed-loop output resistance for small loads, which moves with temperature as the limits do (the
// output stage's gm follows its current: slow mode's rout is about 290 k, 52 k and 6 k at 0, 27 and 70 C, tt). On
// the source side the limit is the output stage's current source (slow mode: vref collapses at isrc, about 7 nA at
// tt, 27 C), on the sink side the output NMOS, whose current rises exponentially with u until the first stage
// saturates. isrc and isnk are the saturation currents (the
// buffer's current with vref forced 50 mV from its unloaded level) at T0; each moves with temperature as
// exp(ea/k * (1/T0 - 1/T)) (slow mode's source limit follows the leakage floor, ea near 0.5 eV), as do rout and tau
// (slow mode's tau is about 180, 30 and 3 us at 0, 27 and 70 C, tt).
//
// Not modelled: start-up and supply loss in time (the IP takes milliseconds to start; the model follows the supply
// within tau), the supply current, noise, supply rejection beyond the DC term, the sampling kick and the mode-edge
// charge. Below the drop-out vt is the smooth step above, not the IP's own low-supply behaviour; the current limits
// do not fall with the supply. There is no junction clamp on vref: a DC current load past the source limit drives
// the model's vref far below vss, where the IP's output drain junctions would conduct and hold it.
//
// The bench `model` (recava/bench_model.py) fits every parameter marked "fit" at each corner from block runs:
//   core run:   recava_core (extracted) with its wells, alone, in DC at five codes, five temperatures and three
//               supplies: V0, a1, a2, m0, m1, lambda
//   buffer run: recava_buf with recava_bias and recava_ota, inp driven at the core's level, in DC and AC in each
//               mode: vos_s, dvos_s, vos_f, dvos_f, and tau_s, eatau_s, tau_f, eatau_f from the AC runs at 0 and
//               70 C (27 C held out)  (design review R6)
//   load run:   the same blocks with vref forced 20 uV and 50 mV each side of its unloaded level, at 0 and 70 C
//               (27 C held out), in each mode: rout_s, earout_s, isrc_s, easrc_s, isnk_s, easnk_s, and the same
//               for fast mode
//   supply run: the whole IP at code 10000, its supply swept down from the corner's, in each mode: vdo_s, vdw_s,
//               vdo_f, vdw_f
// N0, w and N_ref are the design's own numbers (the core's schematic), not fitted. The defaults are the typical
// card, model/recava_tt.card (`make model-card`); tests/test_model_card.py fails when they differ.
// No cross, timer, transition, idtmod or absdelay: the logic levels are read by smooth steps.

`include "constants.vams"
`include "disciplines.vams"

module recava(vdd, vss, vref, mode, trim0, trim1, trim2, trim3, trim4);
    inout vdd, vss, vref, mode, trim0, trim1, trim2, trim3, trim4;
    electrical vdd, vss, vref, mode, trim0, trim1, trim2, trim3, trim4;
    electrical x;                                   // the buffer's settled target, lagged by tau(mode)

    parameter real t0       = 27;                           // C, the reference temperature of every term
    parameter real n0       = 22 from [1:inf);              // core: fixed leakage units (recava_core)
    parameter real w        = 1 from (0:inf);               // core: units per LSB
    parameter real nref     = 38 from (0:inf);              // core: N at code 10000, where the code law is zero
    parameter real v0       = 0.2596871983;                 // fit, core run: vc at t0, N_ref, 1.8 V (V)
    parameter real a1       = 8.923543234e-06;              // fit, core run: slope of vc at N_ref (V/K)
    parameter real a2       = -7.328285607e-08;             // fit, core run: curvature of vc at N_ref (V/K^2)
    parameter real m0       = 1.344664441;                  // fit, core run: slope factor of the code law at t0
    parameter real m1       = 0.002483884525;               // fit, core run: its change with temperature (1/K)
    parameter real lambda   = 0.0004635555556;              // fit, core run: supply term (V/V)
    parameter real vos_s    = 0.0004242737805;              // fit, buffer run: buffer offset in slow mode at t0 (V)
    parameter real dvos_s   = 1.193292683e-06;              // fit, buffer run: its drift (V/K)
    parameter real vos_f    = 0.000444022561;               // fit, buffer run: buffer offset in fast mode at t0 (V)
    parameter real dvos_f   = 5.615853659e-07;              // fit, buffer run: its drift (V/K)
    parameter real rout_s   = 52767.19904 from (0:inf);     // fit, load run: closed-loop output resistance, slow (ohm)
    parameter real earout_s = -0.4430366959;                // fit, load run: its activation energy (eV)
    parameter real rout_f   = 537.7798107 from (0:inf);     // fit, load run: closed-loop output resistance, fast (ohm)
    parameter real earout_f = 0.006141194828;               // fit, load run: its activation energy (eV)
    parameter real tau_s    = 2.946170139e-05 from (0:inf); // fit, buffer run: closed-loop settling time, slow (s)
    parameter real eatau_s  = -0.4676989469;                // fit, buffer run: its activation energy (eV)
    parameter real tau_f    = 2.893141713e-07 from (0:inf); // fit, buffer run: closed-loop settling time, fast (s)
    parameter real eatau_f  = -0.01188242507;               // fit, buffer run: its activation energy (eV)
    parameter real vdo_s    = 0.8331996021 from (0:inf);     // fit, supply run: supply-valid step at 0.99, slow (V)
    parameter real vdw_s    = 0.1492456466 from (0:inf);    // fit, supply run: width of the supply-valid step, slow (V)
    parameter real vdo_f    = 0.810591533 from (0:inf);     // fit, supply run: supply-valid step at 0.99, fast (V)
    parameter real vdw_f    = 0.1306490138 from (0:inf);    // fit, supply run: width of the supply-valid step, fast (V)
    parameter real isrc_s   = 6.941975305e-09 from (0:inf); // fit, load run: source limit in slow mode at t0 (A)
    parameter real easrc_s  = 0.4930517756;                 // fit, load run: its activation energy (eV)
    parameter real isnk_s   = 5.153643506e-05 from (0:inf); // fit, load run: sink limit in slow mode at t0 (A)
    parameter real easnk_s  = -0.02484312499;               // fit, load run: its activation energy (eV)
    parameter real isrc_f   = 9.606438382e-07 from (0:inf); // fit, load run: source limit in fast mode at t0 (A)
    parameter real easrc_f  = 0.009440268043;               // fit, load run: its activation energy (eV)
    parameter real isnk_f   = 7.984667948e-05 from (0:inf); // fit, load run: sink limit in fast mode at t0 (A)
    parameter real easnk_f  = -0.06051636095;               // fit, load run: its activation energy (eV)
    parameter real vstep    = 0.02 from (0:inf);            // width of the smooth logic steps on mode and trim pins (V)
    parameter real veps     = 1e-3 from (0:inf);            // rounding of the smooth min(vt, vdd) (V)

    real dt, ut, vd, code, n, fast, vc, vos, vl, vs, sv, vt, rout, tau, arr, isrc, isnk, ve, u, iout;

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

        // tau, the output resistance and the current limits at this temperature: ea/k * (1/T0 - 1/T), k/q in V/K
        arr = (`P_Q / `P_K) * (1 / (t0 + `P_CELSIUS0) - 1 / $temperature);
        tau = (1 - fast) * tau_s * exp(eatau_s * arr) + fast * tau_f * exp(eatau_f * arr);
        rout = 1 / ((1 - fast) / (rout_s * exp(earout_s * arr)) + fast / (rout_f * exp(earout_f * arr)));
        isrc = (1 - fast) * isrc_s * exp(easrc_s * arr) + fast * isrc_f * exp(easrc_f * arr);
        isnk = (1 - fast) * isnk_s * exp(easnk_s * arr) + fast * isnk_f * exp(easnk_f * arr);
        ve = rout * isrc * isnk / (isrc + isnk);

        // x follows vt with tau (1 S against tau farads); vref is driven from x through the limit
        I(x, vss) <+ V(x, vss) - vt;
        I(x, vss) <+ tau * ddt(V(x, vss));
        u = V(x, vss) - V(vref, vss);
        iout = -isnk + (isrc + isnk) * 0.5 * (1 + tanh(0.5 * (u / ve + ln(isnk / isrc))));
        I(vref, vss) <+ -iout;
    end
endmodule
