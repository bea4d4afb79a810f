# Recava: design-review findings and what shows them

Each finding of the design review (Recava design review, one round on the plan) that the first cut touches, the
run or test that shows it, and its result. Then the cases of the second review of the plan. A result names the run
that made it: `signoff run signoff/recava.toml` (the run that `make test` and CI make; figures in build/signoff/recava/), `make review` (gmin, tau, edge and fast_loop at tt, ss and ff) or `signoff sim
signoff/recava.toml BENCH --corner C`. Figures are on the schematic (no layout is drawn yet).

| finding | what shows it | result |
|---|---|---|
| R1 the simulator's gmin outweighs the leakage | `[spice] options` of signoff/recava.toml (gmin = abstol = 1e-15, in every header) and `spice.OPTIONS` in every deck the command benches write; bench `gmin`: the core alone at code 00000, vc at gmin 1e-15 and again at 1e-16, goal `gmin.gmin_move_mv` <= 0.1 | held: 0.088 mV at ss, 0 C; 0.008 mV at tt, 0.0003 mV at ff (`make review`) |
| R2 C(vc) counted from the array up; tau at ss, 0 C, code 00000 | bench `tau`: the core with its wells (the kit's p-well to deep-n-well junction on each well) and every unit, loaded by the OTA's and the buffer's input pairs as recava wires them; tau = 1/(2 pi f_3dB) of the impedance at vc; goal `tau.tau_ms` <= 4 | **missed**: tau = 5.39 ms, C(vc) = 863 fF at ss, 0 C; 0.40 ms and 801 fF at tt (`make review`). M2 holds about 450 fF of it (design notes, item 2). startup_slow is still met: 15.3 ms at ss (`signoff run`) |
| R3 the OTA cannot drive the follower's gate | bench `fast_loop` prints g_margin_mv = v(pair's common source) - 0.1 V - v(g); goal >= 100 mV (V_SG(pair) - V_GS(follower) >= 0.2 V) | held: 453 mV at tt, 470 mV at ss, 426 mV at ff (`make review`); the follower is a native nfet_03v3_nvt with a series switch |
| R4 the OTA tail on the leakage line starves the fast loop | recava_bias/recava_ota: the OTA's tail is two pb units in series (1/8 of the pb diode's current), and pb carries the follower's current, so the tail is a share of it with the leakage floor as seed; `system` prints wake_us (time from the mode rise until vref holds within 0.5 mV) | held at tt: wake_us = 9.6 us (`signoff sim ... system --corner tt`). A block run of the first cut put the fast bias current within 1 % 13.3 us after mode rose at ss, 0 C (target 50 us) |
| R5 the loop-break benches measured other loops | benches/buffer_loop.sp holds all four leaves with the fast loop closed and breaks only the buffer's inn-out feedback; benches/fast_loop.sp breaks between vr and the OTA's inn, a low-impedance drive into a gate | held: buffer 64 degrees slow and 63 degrees fast, fast loop 90 degrees at tt; every corner in `signoff run` (README's table) |
| R7 the kick was read as the switch opened | benches/kick.sp and benches/system.sp: the gate opens 5.1 us after each connect, 100 ns after the reading; the reset closes 200 ns later | held by construction (the clock lists of both decks) |
| R8 mode edges kick the picoamp node | kick and system start in slow mode and raise mode at a stated time; system reads at fixed times after each edge; bench `edge` integrates the charge into vc over each edge with vc held at the core's level, goals within +-0.15 fC | **missed at ss and ff**: +0.149 / -0.146 fC (rise / fall) at tt, -0.85 / +0.74 fC at ss, +0.62 / -0.65 fC at ff (`make review`). On 863 fF at ss that is about 1 mV on vc, decaying with tau: the kick row's 0.61 mV at ss. Listed pending (budget_edge, kick) |
| R9 a fast loop that never starts passes | recava/post.py prints no idd_na or t_ms in fast mode unless abs(v(vr) - v(vc)) <= 2 % of v(vc); tests/test_post.py::test_r9_fast_loop_must_regulate holds it with values on both sides of the line; the kick bench refuses a fast operating point that does not regulate | held: the tests pass; supply and startup print their figures in fast mode at every corner of `signoff run` |

R6 (the model's offset term) belongs to the model, which is not built yet (signoff/pending, `model`).

## Second review of the plan (cases read from the plan, none simulated by the reviewer)

1. **The kick bench measured against a level that had not settled.** Taken: err_mv is now measured against the
   fast-mode DC operating point at the same code, supply and temperature (benches/kick.sp, recava/post.py), so a slow
   error left by the mode edge counts. Tests: tests/test_post.py::test_kick_error_against_the_operating_point (a
   tail still 2 mV high reads 2 mV). The budget of 0.15 fC per edge is now printed by bench `edge` and held as a
   goal. Result in `signoff run`: kick misses at ss (0.61 mV, listed pending).
2. **Rows judged on the extracted core run on the schematic core.** Held for the plan: the top level includes the
   leaves by name and cannot yet choose the core's view. Not built yet: the drawn core; the rule (extracted core for
   tempco, out27, line_reg, kick and model; schematic for mismatch and the typical reference value; wire estimates
   kept until the extracted netlist replaces them) stands in the pending row `core_layout`.
3. **The p-well's junction to deep n-well was in no netlist.** Held for the plan, and fixed: recava_core puts the
   kit's pw2dn junction on every well (area and perimeter per unit, an estimate until drawn), so C(vc), start-up and
   supply coupling count it (tau rose from 3.3 to 5.1 ms in a block run; `tau` above). The check that the extracted
   netlist keeps it is part of `core_layout` in signoff/pending.
