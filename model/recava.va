// Recava: behavioural model of the whole reference (core, bias loop, OTA, buffer), continuous-time only.
//
//   vref = vc + v_os(mode, T)
//   vc   = V0 + a1*(T - T0) + a2*(T - T0)^2                       threshold difference of M2 and M3 (the core)
//        + (m0 + m1*(T - T0)) * (k*T/q) * ln(N(code) / N_ref)      the unit count's weak-inversion law
//        + lambda * (V(vdd) - 1.8)                                   the supply term
//   N(code) = N0 + w*code,  code = trim0 + 2*trim1 + 4*trim2 + 8*trim3 + 16*trim4 (levels read from the pins)
//   v_os(mode, T) = vos_s + dvos_s*(T - T0)   in slow mode (mode low)
//                 = vos_f + dvos_f*(T - T0)   in fast mode (mode high)
//
// The output is vref behind the buffer's closed-loop output resistance rout(mode), and it follows its target with
// the buffer's closed-loop settling time constant tau(mode). The supply current is not modelled.
//
// The bench `model` (recava/bench_model.py) fits every parameter marked "fit" at each corner from block runs:
//   core run:   recava_core (extracted) with its wells, alone, in DC at five codes, five temperatures and three
//               supplies: V0, a1, a2, m0, m1, lambda
//   buffer run: recava_buf with recava_bias and recava_ota, inp driven at the core's level, in DC and AC in each
//               mode: vos_s, dvos_s, vos_f, dvos_f, rout_s, rout_f, tau_s, tau_f  (design review R6)
// N0, w and N_ref are the design's own numbers (the core's schematic), not fitted. Defaults are tt values.
// No cross, timer, transition, idtmod or absdelay: the logic levels are read by smooth steps.

`include "constants.vams"
`include "disciplines.vams"

module recava(vdd, vss, vref, mode, trim0, trim1, trim2, trim3, trim4);
    inout vdd, vss, vref, mode, trim0, trim1, trim2, trim3, trim4;
    electrical vdd, vss, vref, mode, trim0, trim1, trim2, trim3, trim4;
    electrical x;                                   // the buffer's settled target, lagged by tau(mode)

    parameter real t0     = 27;                     // C, the reference temperature of every term
    parameter real n0     = 22 from [1:inf);        // core: fixed leakage units (recava_core)
    parameter real w      = 1 from (0:inf);         // core: units per LSB
    parameter real nref   = 38 from (0:inf);        // core: N at code 10000, where the code law is zero
    parameter real v0     = 0.2664;                 // fit, core run: vc at t0, N_ref, 1.8 V (V)
    parameter real a1     = 2.0e-5;                 // fit, core run: slope of vc at N_ref (V/K)
    parameter real a2     = -1.0e-7;                // fit, core run: curvature of vc at N_ref (V/K^2)
    parameter real m0     = 1.33;                   // fit, core run: slope factor of the code law at t0
    parameter real m1     = 2.5e-3;                 // fit, core run: its change with temperature (1/K)
    parameter real lambda = 9e-3;                   // fit, core run: supply term (V/V)
    parameter real vos_s  = 0.42e-3;                // fit, buffer run: buffer offset in slow mode at t0 (V)
    parameter real dvos_s = 1.2e-6;                 // fit, buffer run: its drift (V/K)
    parameter real vos_f  = 0;                      // fit, buffer run: buffer offset in fast mode at t0 (V)
    parameter real dvos_f = 0;                      // fit, buffer run: its drift (V/K)
    parameter real rout_s = 1e6 from (0:inf);       // fit, buffer run: closed-loop output resistance, slow (ohm)
    parameter real rout_f = 1e4 from (0:inf);       // fit, buffer run: closed-loop output resistance, fast (ohm)
    parameter real tau_s  = 1e-4 from (0:inf);      // fit, buffer run: closed-loop settling time constant, slow (s)
    parameter real tau_f  = 1e-6 from (0:inf);      // fit, buffer run: closed-loop settling time constant, fast (s)
    parameter real vstep  = 0.02 from (0:inf);      // width of the smooth logic steps on mode and trim pins (V)

    real dt, ut, vd, code, n, fast, vc, vos, vt, rout, tau;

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
        vt = vc + vos;
        rout = 1 / ((1 - fast) / rout_s + fast / rout_f);
        tau = (1 - fast) * tau_s + fast * tau_f;

        // x follows vt with tau (1 S against tau farads); vref is x behind rout
        I(x, vss) <+ V(x, vss) - vt;
        I(x, vss) <+ tau * ddt(V(x, vss));
        I(vref, vss) <+ (V(vref, vss) - V(x, vss)) / rout;
    end
endmodule
