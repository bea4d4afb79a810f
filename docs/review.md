# Recava: design-review findings and what shows them

Each finding of the design reviews (the review of the plan, R1 to R9; the second review of the plan, cases 1 to 3;
the review of the first cut, C1 to C9; the review of the plan for the corners and the drawn core, P1 to P4), the run
or test that shows it, and its result. A result names the run that made it: `signoff run signoff/recava.toml` (the
run that `make test` and CI make; figures in build/signoff/recava/), `signoff run signoff/core.toml`, `make review`
(gmin, tau, edge and fast_loop at tt, ss and ff; currents and vccaps at tt on the schematic core), `make crossings`,
or `signoff sim signoff/recava.toml BENCH --corner C`. Every row simulates the core extracted from its drawing
(layout/core.tcl), with its wells' junctions beside it, unless a run says `--schematic`.

## Review of the plan

| finding | what shows it | result |
|---|---|---|
| R1 the simulator's gmin outweighs the leakage | `[spice] options` of signoff/recava.toml (gmin = abstol = 1e-15, in every header) and `spice.OPTIONS` in every deck the command benches write; bench `gmin`: the core alone at code 00000, vc at gmin 1e-15 and again at 1e-16, goal `gmin.gmin_move_mv` <= 0.1 | held: 0.092 mV at ss, 0 C; 0.009 mV at tt, 0.0005 mV at ff (`make review`). The margin at ss is thin |
| R2 C(vc) counted from the array up; tau at ss, 0 C, code 00000 | bench `tau`: the core with its wells' junctions (recava_wells) and every unit, loaded by the OTA's and the buffer's input devices as recava wires them; tau = 1/(2 pi f_3dB) of the impedance at vc; goal `tau.tau_ms` <= 4; layout/ccount.py counts C(vc) part by part against the extraction | **missed**: tau = 5.61 ms, C(vc) = 727 fF at ss, 0 C; 0.42 ms and 716 fF at tt (`make review`). M2 holds two thirds of C(vc) (design notes, items 2 and 25). startup_slow is met: 17.9 ms at ss (`signoff run`). Listed pending (budget_tau) |
| R3 the OTA cannot drive the follower's gate | bench `fast_loop` prints g_margin_mv = v(pair's common source) - 0.1 V - v(g); goal >= 100 mV (V_SG(pair) - V_GS(follower) >= 0.2 V) | held: 460 mV at tt, 479 mV at ss, 434 mV at ff (`make review`); 365 mV at the crossing fast and hot at 1.62 V (`make crossings`) |
| R4 the OTA tail on the leakage line starves the fast loop | recava_bias/recava_ota: the OTA's tail is a share of the pb diode's current, which carries the follower's current; `system` prints wake_us | held: wake_us = 9.5 / 10.8 / 7.2 us at tt / ss / ff (`signoff run`, row wake) |
| R5 the loop-break benches measured other loops | benches/buffer_loop.sp holds all four leaves with the fast loop closed and breaks only the buffer's inn-out feedback; benches/fast_loop.sp breaks between vr and the OTA's inn | held: buffer 72.6 to 81.7 degrees in both modes, fast loop 90.3 to 90.8 degrees at tt, ss, ff (`signoff run`); 72.6 to 90.7 degrees at the crossings |
| R6 the model could not fit its offset term | bench `model` (recava/bench_model.py): v_os(mode, T) is fitted from the buffer with its bias and the fast loop, inp driven at the core run's level, in each mode at 0, 20, 40, 60 and 70 C; the comparison with the whole IP runs at codes 3, 10, 19, 27 and 5 to 65 C in 10 C steps, none of them fitted; tests/test_model_fit.py | held: err_mv 0.30 / 0.44 / 0.36 mV at tt / ss / ff (limit 3), slow and fast within 0.002 mV of each other; fitted v_os 0.32 to 0.48 mV in both modes (`signoff sim signoff/recava.toml model --corner tt,ss,ff`, first run) |
| R7 the kick was read as the switch opened | benches/kick.sp and benches/system.sp: the gate opens 5.1 us after each connect, 100 ns after the reading; the reset closes 200 ns later | held by construction (the clock lists of both decks) |
| R8 mode edges kick the picoamp node | kick and system start in slow mode and raise mode at a stated time; system reads at fixed times after each edge; bench `edge` integrates the charge into vc over each edge with vc held at the core's level, goals within +-0.15 fC | held at every corner: -0.085 / +0.080 fC (rise / fall) at tt, -0.082 / +0.037 at ss, +0.019 / -0.060 at ff (`make review`); at the crossings (`make crossings`) -0.022 / -0.023 (ss cold), +0.057 / -0.100 (ss, R and C low), -0.042 / -0.000 (ff, R and C high), but **+0.262 / -0.290 fC fast and hot at 1.62 V** (listed pending, budget_edge_crossing; kick there is 0.0001 mV, since tau at 70 C is tens of us) |
| R9 a fast loop that never starts passes | recava/post.py prints no idd_na or t_ms in fast mode unless abs(v(vr) - v(vc)) <= 2 % of v(vc); tests/test_post.py::test_r9_fast_loop_must_regulate | held: the tests pass; supply and startup print their figures in fast mode at every corner of `signoff run`. Under mismatch the 2 % is not held at 3 sigma (signoff/pending, budget_r9_mismatch) |

## Second review of the plan

1. **The kick bench measured against a level that had not settled.** err_mv is measured against the fast-mode DC
   operating point at the same code, supply and temperature (tests/test_post.py::test_kick_error_against_the_operating_point).
   Result: kick 0.044 / 0.094 / 0.001 mV at tt / ss / ff (`signoff run`), met (it was 0.61 mV at ss in the first cut).
2. **Rows judged on the extracted core ran on the schematic core.** Done: recava_core has its `layout` key in
   signoff/recava.toml, so every row simulates its extraction; recava/bench_trim.py takes the typical reference
   value (out27's denominator) from the schematic core (tests/test_trim.py covers the swap of the one subcircuit).
3. **The p-well's junction to deep n-well was in no netlist.** Done: recava_wells, written by layout/core.tcl from
   the drawn islands, carries each island's junction beside the core (counted once against Magic's linear area
   term; leakage whole: design notes, item 26). vc's ramp peak at ss, 0 C, code 00000 stays above its final value
   (270.0 mV at 0.95 ms against 243.1 mV, `signoff sim ... startup --corner ss`, extracted core).

## Review of the first cut

| finding | what shows it | result |
|---|---|---|
| C1 mode-rise charge on vc; kick missed at ss | bench `edge` (`make review`, `make crossings`); row kick; the buffer's MOS capacitors MXN/MXP from inp to pb in place of the MIM (design notes, item 23) | **repaired**: within +-0.15 fC at tt, ss, ff and at both passives-against-transistors crossings (R8 above); kick 0.094 mV at ss, met at every corner |
| C2 mode fall leaves vref low for milliseconds | system bench's fall_dev_pct, row mode_fall (<= 1 %) of signoff/recava.toml; tests/test_post.py::test_mode_transition_figures and the refusals of a record that ends early or has no fall | **repaired**: 0.48 / 0.40 / 0.46 % at tt / ss / ff (first cut 8.85 / 9.40 / 7.03) (`signoff run`); design notes, item 22 |
| C3 mode rise overshoot | system bench's rise_dev_pct and wake_us, rows mode_rise (<= 5 %) and wake (<= 20 us); tests/test_post.py::test_rise_deviation_reads_only_20us | **repaired**: rise 3.51 / 3.87 / 3.21 % (first cut 36.3 / 50.9 / 18.6), wake 9.5 / 10.8 / 7.2 us (`signoff run`); design notes, item 22 |
| C4 supply rejection lost in the core | bench `vccaps` (`make review`): every capacitance on vc, its far node's 1 kHz ripple and mode-edge step; one attempt, the deep n-well on d | table in design notes, item 24: vc at -20.1 dB at tt (first cut -6.6 dB); d, held only by MS and CD, still carries 0.33 of the ripple, so the 1 % budget is missed; psrr_1k 20.6 / 31.9 / 29.9 dB (stretch row, gates nothing) |
| C5 the trimmed curve is curvature | bench `currents` (`make review`): every current into vc at 0, 35, 70 C; block runs of the bare pair; one attempt, M3 beside M2 (kept), and the switch GIDL it exposed (NMOS park switches, kept) | **repaired**: tempco 27.0 / 31.1 / 18.0 ppm/C at tt / ss / ff on the extracted core (first cut 105 / 110 / 98; aim <= 75); line_reg 3.48 / 3.22 / 4.17 %/V; design notes, items 19 and 20 |
| C6 the layout plan had two holes | layout/core.tcl (island-level common centroid, one deep n-well on d), recava_wells beside the core, signoff/core.toml, layout/ccount.py | **done**: `signoff run signoff/core.toml` SIGNOFF PASS (DRC 0, LVS match, extraction, row vc_code0, the planted fault caught by LVS); C(vc) hand count within 0.8 % of the extraction at codes 00000 and 11111 (design notes, items 25 and 26) |
| C7 non-regular schematics typed out by scripts | recava_ota, recava_bias and recava_buf drawn in xschem (supply at the top, each pair above its load, wired, the reason for each size beside its device; arrays as vector instances such as MNF[1:88]); recava_loop_gen.py and recava_buf_gen.py removed; only the core's unit array stays typed out (cells/recava_core_gen.py) | **done**: the netlists that `make` writes are the old ones device for device (netgen: circuits match uniquely for each of the three cells; the sorted device lists with nets and sizes are equal; the text differs only in XMNF[1] for XMNF1 and the PININFO line), and fast_loop, supply, startup, buffer_loop, kick and system print byte-identical figures at tt before and after (`signoff sim signoff/recava.toml BENCH --corner tt`) |
| C8 the buffer's mode port is unused | recava_buf: MSL, an lvt PMOS with its gate on mode, shorts the load line's delay in slow mode | **done**: the port is used (design notes, item 22; README) |
| C9 the README's first command fails | Makefile `typical`: each bench once with no `--at`, so each row runs under its own conditions; `.ci/run` runs `make` and then `make test` | **repaired**: `make` on a clean clone exits 0 (CI log); design notes, item 21 |

## Review of the plan for the corners and the drawn core

| finding | what shows it | result |
|---|---|---|
| P1 a fault inside the core cannot move the model row | [[fault]] trim_bits_crossed of signoff/recava.toml (tests/faults/trim_bits_crossed.patch): trim3 and trim4 crossed at the core's instance in spice/recava.spice, a slip between blocks that the block fits cannot see | caught: err_mv 9.9 / 9.5 / 10.7 mV at tt / ss / ff with the patch applied (`signoff sim ... model --corner tt,ss,ff`, codes 10 and 19 at 65 C) |
| P2 the junction route reached only vc, and Magic already counts part of it | ports d and s0..s4 on recava_core; recava_wells sized by layout/core.tcl, 0.590 of each island's area with its capacitance (0.12 fF/um^2 already extracted) and the rest leakage-only | done: C(vc) and C(s_k) at codes 00000 and 11111, ss and tt, within 0.8 % (C(s_k) within -3.6 to +0.3 %) of the extraction (`python3 layout/ccount.py`) |
| P3 both well arrangements offered broke tau | islands of several units, groups mirrored about the centre, dummies on vss; C(vc) counted from the floor plan before drawing | done: 660 fF counted before drawing, 727 fF extracted with the repaired buffer; tau 5.61 ms, still over 4 ms (budget_tau) |
| P4 the edge-charge cure fights the crossings and the supply budget | the MOS capacitors MXN/MXP track the transistor corner; edge at both passives crossings; vccaps lists pb's share | held for the crossings (R8 above); pb's share of the supply ripple on vc is 1.28 % (design notes, item 24) |

## Planted faults

Each is a patch in tests/faults/ whose first lines say that it is a deliberate test bug; signoff applies it to a copy
of the project and its build, rebuilds what it touches, and runs the named check, which must go from pass to fail.
`signoff run signoff/recava.toml` (faults: 3 of 3 caught) and `signoff run signoff/core.toml` (1 of 1).

| fault | where | caught by | figure with the fault (`signoff sim` on a copy, tt / ss / ff) |
|---|---|---|---|
| trim_bits_crossed | spice/recava.spice: trim3 and trim4 crossed at the core's instance, a slip between blocks that the fit from block runs cannot see (P1) | row model | err_mv 9.9 / 9.5 / 10.7 mV (limit 3; codes 10 and 19, which have trim3 unlike trim4) |
| ota_inputs_swapped | cells/recava_ota.sch: the OTA's two input pins carry each other's label; the fast loop latches | row fast_regulation (R9's test) | 69 / 84 / 52 % (limit 2); iq_fast, startup_fast and kick print no figure (design notes, item 33) |
| miller_on_mirror_side | cells/recava_buf.sch: the Miller capacitor's stage-1 plate on d1 in place of o1 | row buffer_pm_fast | −36.2 / −39.7 / −31.5 degrees (limit 45); kick 688 to 811 mV (design notes, item 32) |
| core_groups_swapped | layout/core.tcl: two trim groups' islands given each other's net | LVS (signoff/core.toml) | LVS mismatch |

## Crossings

`make crossings` (signoff/crossings/crossings.toml: the locked configuration plus four corners: ss at 1.62 V, 0 C
with typical R and C; ff at 1.62 V, 70 C, R and C low; ss at 1.62 V, 0 C with R and C low; ff at 1.98 V, 70 C with
R and C high), each block's shortest bench: trim (core), buffer_loop (buffer), fast_loop (bias and OTA), startup
(self-biased core and bias), edge and kick. Run once on the committed circuit; rows are judged as at the locked
corners.

| bench | ss cold | ff hot, 1.62 V | ss, R C low | ff, R C high |
|---|---|---|---|---|
| trim: code; tempco ppm/C, out27 %, line %/V | 22; 31.1, +1.47, 3.22 | 5; 27.4, -1.43, 4.16 | 22; 31.1, +1.47, 3.22 | 4; 18.0, -0.73, 4.17 |
| buffer_loop: pm slow / fast (deg), gbw fast (kHz) | 80.7 / 76.6, 395 | 75.0 / 72.6, 602 | 79.5 / 74.8, 515 | 78.0 / 76.1, 392 |
| fast_loop: pm (deg), g_margin (mV) | 90.6, 478 | 90.3, 365 | 90.4, 477 | 90.7, 437 |
| startup at 0 C: slow / fast (ms) | 17.8 / 17.4 | 3.0 / 3.0 | 17.7 / 17.4 | 3.4 / 3.3 |
| edge: rise / fall (fC) | -0.022 / -0.023 | **+0.262 / -0.290** | +0.057 / -0.100 | -0.042 / -0.000 |
| kick (mV) | 0.024 | 0.0001 | 0.068 | 0.002 |

Every block works and every row holds at the four crossings. The one budget missed there is the edge charge fast
and hot at the low supply (no row: kick is 0.001 mV there); it stays in signoff/pending (budget_edge_crossing).
