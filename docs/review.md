# Recava: design-review findings and what shows them

Each finding of the design reviews (the review of the plan, R1 to R9; the second review of the plan, cases 1 to 3;
the review of the first cut, C1 to C9; the review of the plan for the corners and the drawn core, P1 to P4; the
review of the drawn core and the model, D1 to D11; the review of the plan after the brief stands, E1 to E5), the run
or test that shows it, and its result. A result names the run that made it: `signoff run signoff/recava.toml` (the
run that `make test` and CI make; figures in build/signoff/recava/), `signoff run signoff/core.toml`, `make review`
(gmin, tau, edge and fast_loop at tt, ss and ff; currents and vccaps at tt on the schematic core), `make crossings`,
or `signoff sim signoff/recava.toml BENCH --corner C`. Every row simulates the core extracted from its drawing
(layout/core.tcl), with its wells' junctions beside it, unless a run says `--schematic`.

## Review of the plan

| finding | what shows it | result |
|---|---|---|
| R1 the simulator's gmin outweighs the leakage | `[spice] options` of signoff/recava.toml (gmin = abstol = 1e-15, in every header) and `spice.OPTIONS` in every deck the command benches write; bench `gmin`: the core alone at code 00000, vc at gmin 1e-15 and again at 1e-16, goal `gmin.gmin_move_mv` <= 0.1 | held: 0.011 mV at ss, 0 C; 0.0015 mV at tt, 0.00005 mV at ff (`make review`; 0.092 mV at ss before the cascode) |
| R2 C(vc) counted from the array up; tau at ss, 0 C, code 00000 | bench `tau`: the core with its wells' junctions (recava_wells) and every unit, loaded by the OTA's and the buffer's input devices as recava wires them; tau = 1/(2 pi f_3dB) of the impedance at vc; goal `tau.tau_ms` <= 4; layout/ccount.py counts C(vc) part by part against the extraction | **missed**: tau = 5.91 ms, C(vc) = 666 fF at ss, 0 C; 0.45 ms and 657 fF at tt (`make review`). M2 holds two thirds of C(vc) (design notes, items 2, 25 and 38). startup_slow is met: 17.7 ms at ss (`signoff run`). Listed pending (budget_tau, budget_startup); after the lift's level clamp (G2 below) startup_slow is 10.3 ms at ss and budget_startup is removed |
| R3 the OTA cannot drive the follower's gate | bench `fast_loop` prints g_margin_mv = v(pair's common source) - 0.1 V - v(g); goal >= 100 mV (V_SG(pair) - V_GS(follower) >= 0.2 V) | held: 452 mV at tt, 455 mV at ss, 433 mV at ff (`make review`); 363 mV at the crossing fast and hot at 1.62 V (`make crossings`) |
| R4 the OTA tail on the leakage line starves the fast loop | recava_bias/recava_ota: the OTA's tail is a share of the pb diode's current, which carries the follower's current; `system` prints wake_us | held: wake_us = 6.3 / 8.7 / 4.3 us at tt / ss / ff (`signoff run`, row wake, resolved record) |
| R5 the loop-break benches measured other loops | benches/buffer_loop.sp holds all four leaves with the fast loop closed and breaks only the buffer's inn-out feedback; benches/fast_loop.sp breaks between vr and the OTA's inn | held: buffer 70.8 to 81.0 degrees in both modes, fast loop 90.3 to 90.8 degrees at tt, ss, ff (`signoff run`); 70.8 to 90.8 degrees at the crossings (`make crossings`) |
| R6 the model could not fit its offset term | bench `model` (recava/bench_model.py): v_os(mode, T) is fitted from the buffer with its bias and the fast loop, inp driven at the core run's level, in each mode at 0, 20, 40, 60 and 70 C; the comparison with the whole IP runs at codes 3, 10, 19, 27 and 5 to 65 C in 10 C steps, none of them fitted; tests/test_model_fit.py | held: err_mv 0.309 / 0.355 / 0.322 mV at tt / ss / ff (limit 3) over 0 to 70 C (`signoff run`; refitted on this landing's circuit, with the supply step and the current limit, design notes, item 44) |
| R7 the kick was read as the switch opened | benches/kick.sp and benches/system.sp: the gate opens 5.1 us after each connect, 100 ns after the reading; the reset closes 200 ns later | held by construction (the clock lists of both decks) |
| R8 mode edges kick the picoamp node | kick and system start in slow mode and raise mode at a stated time; system reads at fixed times after each edge; bench `edge` integrates the charge into vc over each edge with vc held at the core's level, goals within +-0.15 fC | held at every corner: -0.093 / +0.099 fC (rise / fall) at tt, +0.007 / -0.054 at ss, +0.016 / -0.024 at ff (`signoff sim signoff/recava.toml edge --corner tt,ss,ff`, after the rise's repair); at the crossings (`make crossings`) +0.069 / -0.113 (ss cold), -0.040 / +0.034 (ff, R and C high), but **+0.289 / -0.283 fC fast and hot at 1.62 V and +0.150 / -0.189 fC slow with R and C low** (listed pending, budget_edge_crossing; kick there is 0.0004 and 0.17 mV) |
| R9 a fast loop that never starts passes | recava/post.py prints no idd_na or t_ms in fast mode unless abs(v(vr) - v(vc)) <= 2 % of v(vc); tests/test_post.py::test_r9_fast_loop_must_regulate | held: the tests pass; supply and startup print their figures in fast mode at every corner of `signoff run`. Under mismatch the 2 % is not held at 3 sigma (signoff/pending, budget_r9_mismatch) |

## Second review of the plan

1. **The kick bench measured against a level that had not settled.** err_mv is measured against the fast-mode DC
   operating point at the same code, supply and temperature (tests/test_post.py::test_kick_error_against_the_operating_point).
   Result: kick 0.057 / 0.004 / 0.0004 mV at tt / ss / ff (`signoff run`), met (it was 0.61 mV at ss in the first cut).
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
| C1 mode-rise charge on vc; kick missed at ss | bench `edge` (`make review`, `make crossings`); row kick; the buffer's MOS capacitors MXN/MXP from inp to pb in place of the MIM (design notes, item 23) | **repaired**: within +-0.15 fC at tt, ss, ff (R8 above); kick 0.021 mV at ss, met at every corner |
| C2 mode fall leaves vref low for milliseconds | system bench's fall_dev_pct, row mode_fall (<= 1 %) of signoff/recava.toml; tests/test_post.py::test_mode_transition_figures and the refusals of a record that ends early or has no fall | **repaired**: 0.74 / 0.52 / 0.88 % at tt / ss / ff, resolved (first cut 8.85 / 9.40 / 7.03) (`signoff run`); design notes, items 22, 40 and 43 |
| C3 mode rise overshoot | system bench's rise_dev_pct and wake_us, rows mode_rise (<= 5 %) and wake (<= 20 us); tests/test_post.py::test_rise_deviation_reads_only_20us | **repaired**: resolved at 20 ns, rise 3.55 / 3.78 / 3.79 % (first cut 36.3 / 50.9 / 18.6 on a 1 us record), wake 6.3 / 8.7 / 4.3 us (`signoff run`); design notes, items 22, 40 and 43; 5.27 % at one crossing (D1 below) |
| C4 supply rejection lost in the core | bench `vccaps` (`make review`): every capacitance on vc, its far node's 1 kHz ripple and mode-edge step; one attempt, the deep n-well on d | table in design notes, item 24: vc at -20.1 dB at tt (first cut -6.6 dB); d, held only by MS and CD, still carries 0.33 of the ripple, so the 1 % budget is missed; psrr_1k 20.6 / 31.9 / 29.9 dB then (stretch row, gates nothing). Since: the supply taken off vc (D11 below): vc at -33 dB at tt, psrr_1k 32.6 / 48.9 / 47.1 dB |
| C5 the trimmed curve is curvature | bench `currents` (`make review`): every current into vc at 0, 35, 70 C; block runs of the bare pair; one attempt, M3 beside M2 (kept), and the switch GIDL it exposed (NMOS park switches, kept) | **repaired**: tempco 27.0 / 30.3 / 15.2 ppm/C at tt / ss / ff on the extracted core (first cut 105 / 110 / 98; aim <= 75); line_reg 0.153 / 0.159 / 0.169 %/V (`signoff run`); design notes, items 19, 20 and 38 |
| C6 the layout plan had two holes | layout/core.tcl (island-level common centroid, one deep n-well on d), recava_wells beside the core, signoff/core.toml, layout/ccount.py | **done**: `signoff run signoff/core.toml` SIGNOFF PASS (DRC 0, LVS match, extraction, row vc_code0, the planted fault caught by LVS); C(vc) hand count within 0.7 to 2.4 % of the extraction at codes 00000 and 11111, ss and tt, and within 0.1 % with the islands' area term as the view holds it (design notes, items 25 and 26) |
| C7 non-regular schematics typed out by scripts | recava_ota, recava_bias and recava_buf drawn in xschem (supply at the top, each pair above its load, wired, the reason for each size beside its device; arrays as vector instances such as MNF[1:88]); recava_loop_gen.py and recava_buf_gen.py removed; only the core's unit array stays typed out (cells/recava_core_gen.py) | **done**: the netlists that `make` writes are the old ones device for device (netgen: circuits match uniquely for each of the three cells; the sorted device lists with nets and sizes are equal; the text differs only in XMNF[1] for XMNF1 and the PININFO line), and fast_loop, supply, startup, buffer_loop, kick and system print byte-identical figures at tt before and after (`signoff sim signoff/recava.toml BENCH --corner tt`) |
| C8 the buffer's mode port is unused | recava_buf: MSL, an lvt PMOS with its gate on mode, shorts the load line's delay in slow mode | **done**: the port is used (design notes, item 22; README) |
| C9 the README's first command fails | Makefile `typical`: each bench once with no `--at`, so each row runs under its own conditions; `.ci/run` runs `make` and then `make test` | **repaired**: `make` on a clean clone exits 0 (CI log); design notes, item 21 |

## Review of the plan for the corners and the drawn core

| finding | what shows it | result |
|---|---|---|
| P1 a fault inside the core cannot move the model row | [[fault]] trim_bits_crossed of signoff/recava.toml (tests/faults/trim_bits_crossed.patch): trim3 and trim4 crossed at the core's instance in spice/recava.spice, a slip between blocks that the block fits cannot see | caught: err_mv 9.6 / 9.1 / 10.2 mV at tt / ss / ff with the patch applied (`signoff run`, faults check) |
| P2 the junction route reached only vc, and Magic already counts part of it | ports d, x and s0..s4 on recava_core (x, the cascode's source, carries the deep n-well since D11); recava_wells sized by layout/core.tcl, 0.590 of each island's area with its capacitance (0.12 fF/um^2 already extracted) and the rest leakage-only | done: C(vc) and C(s_k) at codes 00000 and 11111, ss and tt, within 0.06 to 0.18 % of the extraction with the islands' area term as the view holds it (the card's whole junction: C(vc) -0.7 to -2.4 %, C(s_k) -2.8 to -4.5 %) (`python3 layout/ccount.py ss 0`, `ss 31`, `tt 0`, `tt 31`) |
| P3 both well arrangements offered broke tau | islands of several units, groups mirrored about the centre, dummies on vss; C(vc) counted from the floor plan before drawing | done: 660 fF counted before drawing, 727 fF extracted with the repaired buffer (tau 5.61 ms); now 666 fF and 5.91 ms with the cascode, x and 22 fixed units (`make review`), still over 4 ms (budget_tau) |
| P4 the edge-charge cure fights the crossings and the supply budget | the MOS capacitors MXN/MXP track the transistor corner; edge at both passives crossings; vccaps lists pb's share | held for the crossings (R8 above); pb's share of the supply ripple on vc was 1.28 % (design notes, item 24) and is 1.08 % at tt now that pb follows the supply (item 40): the largest path left (bench `vccaps`, `make review`) |

## Review of the drawn core and the model

| finding | what shows it | result |
|---|---|---|
| D1 mode_rise judged on a record that does not resolve the rise | benches/system.sp: 20 ns steps at most for 30 us after each mode edge (a breakpoint source per edge, Gear); recava.post refuses a record with fewer than 10 points a microsecond in either window (tests/test_post.py::test_system_refuses_an_edge_window_stepped_at_1us, ::test_system_resolution_threshold_is_10_points_a_us); the repair at the cause (design notes, item 43) | **repaired**: resolved, the rise read 5.61 / 6.27 / 4.38 % at tt / ss / ff before the repair and 3.55 / 3.78 / 3.79 % after (`signoff run`); mode_fall and wake restated from the resolved record; at the crossing ss with R and C low 5.27 % (`make crossings`, system), **missed** there after three recorded attempts (signoff/pending, crossing_mode_rise) |
| D2 charge pumping by a long burst | bench `burst` (benches/burst.sp; `make burst`): 300 kicks, 3 ms at 100 kS/s, at ss, read as kick reads (vref's error 5 us after each connect), reltol 1e-6 (design notes, item 39) | held: vref's error 5 us after each connect is +0.023 mV at the first kick, +0.007 mV at the last, worst +0.023 mV, drift -0.016 mV over the burst (`make burst`, ss, extracted core); the same deck with the gate never closed (`--at kicks=0`) drifts -0.009 mV (the mode edge's tail), so the 300 kicks themselves move vref by -0.007 mV and vc by -6.6 uV (-0.02 uV a kick): within 0.25 mV. The deck solves its fast-mode reference at the default reltol and runs the transient at 1e-5 (design notes, items 39 and 42) |
| D3 the model gives a reference with no supply | model/recava.va's supply-valid step and smooth minimum (design notes, item 44); tests/test_model_fit.py compares the compiled model with its equations down to vdd = 0 | done: the model reads under 1 nV at vdd = 0 and leaves 1 % and 10 % of its level where the IP does (drop-out at tt 0.85 V slow, 0.82 V fast; bench model's supply run); start-up and supply loss in time are not modelled, as the model's header and the datasheet say |
| D4 no DC load range | bench `load` (benches/load.sp, `make load`); the model's current limit fitted from the load run at 0 and 70 C (design notes, items 44 and 45) | done: the range per mode, corner and temperature in the datasheet's pin table; the slow-mode source limit is set by the phase margin there (E5) |
| D5 the model's defaults are not the typical card | model/recava_tt.card (`make model-card`, generated, its generator in its first line); tests/test_model_card.py | done: the defaults equal the card, refitted on this landing's circuit |
| D6 rout and tau per mode tested by nothing | tests/test_model_compiled.py with tests/faults/model_rout_modes_swapped.patch, model_rout_slow_doubled.patch, model_tau_fast_halved.patch, model_tau_modes_swapped.patch | done: each patch fails the test (rout_s read 0.010 x and rout_f 98 x, rout_s 2.00 x, tau_f 0.50 x, tau never settling), the committed model passes (pytest) |
| D7 the comparison covers 5 to 65 C | recava/bench_model.py's grid now 0 to 70 C (72 points) | done: err_mv 0.309 / 0.355 / 0.322 mV at tt / ss / ff (`signoff run`); trim_bits_crossed 9.1 to 10.2 mV |
| D8 the units do not see the same diffusion edges | layout/core.tcl: every unit in one island outline, [dummy, unit, unit, dummy] or [dummy, unit, off dummy, dummy], (sa, sb) = (1.08, 1.87) um or its mirror; the schematic's units carry them (UNIT_SAB); `signoff sim signoff/recava.toml trim --at stress=1 --corner tt,ss,ff` applies them to the extracted units (Magic writes none) | done: with the drawn stress codes 16 / 25 / 7, tempco 21.0 / 35.7 / 19.1 ppm/C, out27 +0.71 / +1.61 / -0.80 %, bits 0.94 2.06 4.00 8.01 15.99 LSB at tt (0.96 2.10 3.98 7.99 15.98 at ss, 0.95 2.04 4.00 8.01 16.00 at ff); without (`signoff run`): codes 14 / 24 / 6, tempco 27.0 / 30.3 / 15.2 ppm/C, bits 0.94 2.05 4.00 8.01 16.00 at tt. The stress moves the code by 1 to 2 and no bit by more than 0.02 LSB (design notes, items 34, 37 and 41). Trim step judged on the stress run: one unit per LSB, 18.9 ppm/C a code at tt (budget_trim_step) |
| D9 the deep n-well's tie checked by nothing | layout/core.tcl asks Magic for each well's net on the saved cell and stops on one that is not a port; tests/test_layout.py with tests/faults/dnwell_tie_removed.patch | done: the committed layout builds with the deep n-well on x; with the patch `make layout` stops and writes no recava_wells (pytest) |
| D10 item 25's part list was stale | `python3 layout/ccount.py ss 0` | done: the parts (M2 470.7, vc islands 239.5, wiring 103.4, fixed M1 65.7, buffer gate 38.1, M3 25.6, lift 7.3, OTA gate 2.8, switches 2.0, MC 0.9 fF) add up to 956.0 fF, the hand count 956.1 fF (design notes, item 25) |
| D11 both stretch rows missed with one attempt | the cascode MC and x (design notes, item 38); rows line_reg_stretch and psrr_1k of `signoff run` | line_reg_stretch **met**: 0.153 / 0.159 / 0.169 %/V at tt / ss / ff (attempt 1; design target 1 %/V met). psrr_1k **missed at tt** after three recorded attempts (design notes, items 38, 36, 40): attempt 1 the cascode 25.7 / 35.1 / 43.5 dB (schematic core), attempt 2 with the pairs' quiet n-wells 32.3 / 27.8 / 47.0 dB, attempt 3 with the bias cascode MCB and CPB 32.5 / 46.7 / 47.1 dB (`signoff run`, extracted core; 32.6 / 48.9 / 47.1 dB after the mode rise's repair): printed missed with its best figure, listed in signoff/pending (stretch_psrr_1k) |

## Review of the plan after the brief stands

| finding | what shows it | result |
|---|---|---|
| E1 moving the well and the drains off d removes vc's start-up lift | CPOR, MPU and MK in recava_core (design notes, item 38); bench startup at ss, 0 C, code 00000 first in each attempt; bench `currents` (lift) and `vccaps` (por) | done: vc peaks at 386 mV 42 us into the ramp at ss and settles from above to 239.0 mV; startup_slow 17.7 ms (row 20 ms met; the project's 15 ms target missed, budget_startup: the trim range wins at ff); the lift's leakage 0.0002 / 0.008 / 0.076 pA at 0 / 35 / 70 C (tt), por 0.13 % of the ripple, 7.3 fF on vc |
| E2 the cascode alone cannot meet psrr_1k | bench `vccaps` (tt, ss, ff, code 10000; schematic core); psrr at codes 0, 16, 31 (`signoff sim signoff/recava.toml psrr --corner tt,ss,ff --at code=0,16,31`); levers: the pairs' n-wells on quiet nodes (item 36), the bias cascode and CPB for MXN/MXP's pb (item 40), the trim switches at L 0.15 (item 38), the OTA's well (item 36) | vc at 2.2 / 3.1 / 0.37 % of the supply at tt / ss / ff; psrr_1k 31.8 to 34.4 dB at tt over codes 0 to 31, 45.1 to 53.3 dB at ss and ff (after the mode rise's repair, item 43): missed at tt (D11). vccaps runs at code 10000 only (its capacitance list is written for that code); codes 00000 and 11111 are read through bench psrr |
| E3 a stacked leaker is no cascode; the park switches on d | the native MC; x a port carrying the M1 drains, the park switches MQ_k and the deep n-well | done: M1's V_DS 0.19 to 0.24 V; cost -20 to -22 % of the current and -6.7 to -12.3 mV on vc (design notes, item 38) |
| E4 holding g or vr in slow mode | recava_ota: in slow mode its inverting gate is its own output (MSS), in fast mode vr (MSF): the OTA follows vc, g waits at vc; no tie of g or vr to vc, no slow-mode current through R; the buffer's bias step is not delayed beyond RL (4 x 180 um) | done: vr starts at 83 % of its target in place of 182 %; iq_slow 9.45 nA at tt (+0.004 nA); edge charge within 0.15 fC at tt, ss, ff (`make review`); kick 0.057 mV worst (design notes, item 43) |
| E5 the load range read at 1 mV | bench `load` reads 0.5 mV, rout beside it; kick and buffer_loop re-run at ss at that load (`make load`) | done: kick within 0.5 mV each way; **the slow-mode phase margin at the source limit at ss, 0 C is 41.2 deg**, below 45 deg (design notes, item 45; signoff/pending, load_pm_slow_source); the datasheet's limit is 0.30 nA (56.7 deg). Four recorded attempts (item 46: copies of the load, buffer_loop and system runs with the buffer edited, and `signoff sim ... system buffer_loop kick supply edge psrr --corner tt,ss,ff` on one of them): the one that met 45 deg (48.3 deg, ML 24 units) cost 18 % of the slow-mode current and put mode_fall at one crossing to 1.07 %; not kept, listed |

## Review of the supply-free core, the mode rise and the model

| finding | what shows it | result |
|---|---|---|
| G1 every trim write throws vref about 16 % high, for 9 to 28 ms at 0 C | bench codestep (benches/codestep.sp: two IPs in slow mode written 01111 <-> 10000 and 00000 <-> 11111, 20 ns steps around each write; recava.post codestep, tests/test_post.py; `make codestep` at ss 0 C, tt and ff 27 C); the repair: the off groups park on the core's own node park, which the parked units feed into M2P (3 of M2's 15/5 units), near vc's level, drawn (layout/core.tcl); recava/trim.py takes timed readings and refuses one taken sooner than WRITE_WAIT_S = 45 ms after its write (tests/test_trim.py test_a_reading_before_the_wait_is_refused); the datasheet's Production trim gives the wait and a pass's time at 0 C (1.44 s) | **partly** (design notes, item 48): before, ss, 0 C, extracted, a one-LSB write peaked +13.7 / +14.9 % and settled within 0.02 % after 24.2 / 26.4 ms; after (`signoff sim signoff/recava.toml codestep --corner ss --at temp=0`): -0.00 / -0.08 %, 14.5 / 5.0 ms; full range +0.46 / -0.07 %, 23.0 / 43.1 ms; tt 27 C one LSB 1.40 / 1.41 ms, ff 0.72 / 0.67 ms. The peak target (2 %) is met; **the 10 ms target is missed** after three recorded attempts (park on vref: 10.6 / 9.9 ms but startup_slow 19.7 ms at ss; two M2P units: 17.5 / 18.8 ms; three, kept), signoff/pending codestep_write. The cost: startup_slow at ss 14.35 ms (10.3 before) and 15.34 ms after a 1 ms ramp, over the project's 15 ms target (signoff/pending, budget_startup); `signoff run signoff/core.toml` SIGNOFF PASS, the core still 204 x 64 um |
| G2 the start-up lift fires on every fast supply return, and lets go above vc's final value | the lift's level clamp MPR over M2R in recava_core, drawn (layout/core.tcl); benches/startup.sp's cases: 10 us ramp, 1 ms ramp (`--at ramp=1m`), the dip (`--at dip=1`: 0 V for 100 us, 10 us edges, 20 ns steps near them), code 11111 (`--at trim=1`); recava.post startup's dip_ms, lift_pct (vc where por falls to vc after its peak) and por_mv (tests/test_post.py); the project's row `brownout` (dip_ms <= 5 ms at every corner); bench `currents` prints por's level beside the lift's term | **done** (design notes, item 49): before the clamp, on the schematic at ss, 0 C, code 00000, the dip read 15.8 ms and the lift let go at +58 % (+46 % on the return); three to six clamp units hold the return at 0.95 to 0.97 ms, one and two let it fire (13.3, 6.9 ms). Kept four, extracted (`signoff sim signoff/recava.toml startup --corner tt,ss,ff --at trim=0,1 --at ramp=10u,1m`): brownout 0.46 / 0.97 / 0.23 ms at tt / ss / ff (code 00000), at most 1.38 ms (ss, 11111); startup_slow 10.30 ms at ss (12.23 ms at 11111; 17.7 ms before), so the 15 ms target held and budget_startup left signoff/pending (after G1's park level it is back there: 15.34 ms at ss after a 1 ms ramp, code 00000); the lift lets go 11 to 41 % below vc's final value on every ramp, within +1.5 % of vc's level on every return. The core redrawn: `signoff run signoff/core.toml` SIGNOFF PASS, tau 5.59 ms on the core alone (5.58 before); vc's budgets as before (tau at ss 5.92 ms with the gates, edge charge within 0.1 fC at every corner, iq_slow 9.45 nA at tt; the lift's leakage 0.0002 / 0.008 / 0.076 pA at 0 / 35 / 70 C with por at 0 mV, por's ripple 0.13 %; `signoff sim ... tau edge gmin`, `supply`, `currents vccaps --schematic`) |
| G3 psrr_1k at ss sits in a notch; no band figure, no supply step | bench psrr also sweeps 10 Hz to 100 kHz and recava.post psrr prints the band's worst and its frequency (tests/test_post.py); new bench supplystep (0.18 V in 1 us and back, both modes; recava.post supplystep, tests); the datasheet's curves at tt, ss, ff (docs/ds_psrr.png, docs/ds_supplystep.png); one attempt at item 40's lever (MXN/MXP's channel on a node that takes pb's mode step but not its ripple; design notes, item 50) | band's worst 32.2 dB at 1.58 kHz / 33.2 dB at 126 Hz / 31.6 dB at 28 kHz (tt / ss / ff; 1 kHz 32.6 / 48.9 / 47.1 dB; the ss notch named in the datasheet), `signoff sim signoff/recava.toml psrr --corner tt,ss,ff`; supply step +4.7 / +6.1 / -4.0 mV in slow mode, within 0.1 % after 1.57 / 15.2 / 0.10 ms (fast +4.8 / +6.3 / -4.9 mV, 1.54 / 14.9 / 0.098 ms), `signoff sim signoff/recava.toml supplystep --corner tt,ss,ff --at fast=0,1`; the attempt raised psrr_1k at tt to 37.7 dB but broke the edge charge (+1.04 / -0.51 fC), not kept: **the target of 40 dB over the band is missed at every corner** (signoff/pending, target_psrr_band) |
| G4 the model recovers from a kick 20 times faster than the part | model/recava.va: an error integrator drives the output stage gout through the limit; tau and gout from the two-pole fit of the buffer's closed loop (design notes, item 47). Bench `model` runs benches/kick.sp with the transistors and with the model and prints kick_back_us, kick_back_model_us and kick_back_ratio (recava.post.kick_recovery, tests/test_post.py); tests/test_model_compiled.py times the compiled model's kick (2.2 pF, 22.8 mV) against the card's equations (15 %) and against the transistors' time that `make model-card` records in the card (a factor of 2): tests/faults/model_output_stiff.patch (the output stage 50 times too strong, the old slew) reads 0.089 us against the transistors' 1.135 us and fails both, model_gout_fast_doubled.patch reads 0.824 against the card's 1.092 us and fails the first; the committed model reads 1.064 us | done: back within 0.5 mV after 1.135 / 1.098 us at tt, 1.473 / 1.393 us at ss, 0.784 / 0.803 us at ff (model / transistors 0.967, 0.946, 1.025); dips 22.77 / 23.26, 22.78 / 23.22, 23.44 / 24.01 mV (`make model-card` for tt, `signoff sim signoff/recava.toml model --corner ss`, `--corner ff`); err_mv unchanged, 0.309 / 0.355 / 0.322 mV |
| G5 a DC load past a limit has no operating point; the model holds only from 0 to 70 C; its current comes from vss | clamp diodes to vss and vdd and 10 pS toward vt; tests/test_model_compiled.py draws twice each limit in each mode (tests/faults/model_clamps_removed.patch fails it); the sourced current from vdd and iq per mode (test: iq and the source's current in i(vdd) within 2 % of the card); bench `model` prints the model against the transistors at -40 and 125 C | done: vref 0.41 / 0.53 V below vss and 0.64 / 0.65 V above vdd at twice the limits (slow / fast), -694 V and worse without the clamps; iq within 0.02 % at 0 and 70 C (the fit points) and 0.5 to 4.3 % at 27 C held out, the supply bench's means at tt beside it (datasheet, Verilog-A model); outside the fit +9.1 / -9.0 mV at -40 / 125 C at tt (a record; the header and the datasheet state 0 to 70 C) |
| G6 known-answer tests let mutations through | recava/post.py: supply refuses a supply current of zero or less; one test per survivor: tests/test_post.py test_supply_refuses_a_current_of_zero_or_less (-9.45 nA and 0), test_supply_is_the_mean_of_a_rippling_current_not_its_last_sample (12 nA with 3 nA of 1 kHz ripple, the record ending on a crest), test_kick_error_reads_every_reading_the_first_and_the_sixth, test_hold_reads_the_checkpoint_200us_after_the_rise; tests/test_load.py test_regulation_is_read_where_vref_leaves_the_band (R9 lost at the limit, just before it or just past it refuses the figure; lost at the ramp's start or end does not) | done: each test fails with its mutation in place and passes without it (the mutations applied one at a time to a copy of recava/post.py, each test run against the copy: the refusal removed; the mean read as the last sample; the kick read at its first five and at its last five readings; the 200 us checkpoint dropped; R9 read only past the band's edge, only before it, only at the ramp's end; a one-off run on 2026-12-25, not repeated by CI); `make pytest` passes |
| G8 the kick figure read as a wrong unit at one corner | signoff/recava.toml: the kick bench declares `as_printed = ["err_mv"]` (recava.post kick prints err_mv in mV at every corner) | done: `signoff sim signoff/recava.toml kick --corner ss` reads the row met at 0.0044 mV, no unit warning |
| G9 `make` stops on a fresh machine | Makefile: build/.requirements-installed installs requirements.txt (numpy, scipy, pytest, matplotlib) and checks that each imports, before netlists, pytest, plots and datasheet plots; .ci/run installs only make, python3 and pip and leaves requirements.txt to `make` | done: `make netlists` in a fresh virtual environment with none of the four packages installed them and went on; `.ci/run` on a clean clone with an empty HOME (README, "Sign-off") runs through make |

## Planted faults

Each is a patch in tests/faults/ whose first lines say that it is a deliberate test bug; signoff applies it to a copy
of the project and its build, rebuilds what it touches, and runs the named check, which must go from pass to fail.
`signoff run signoff/recava.toml` (faults: 3 of 3 caught) and `signoff run signoff/core.toml` (1 of 1).

| fault | where | caught by | figure with the fault (the faults check of `signoff run` on a copy, tt / ss / ff) |
|---|---|---|---|
| trim_bits_crossed | spice/recava.spice: trim3 and trim4 crossed at the core's instance, a slip between blocks that the fit from block runs cannot see (P1) | row model | err_mv 9.6 / 9.1 / 10.2 mV (limit 3; codes 10 and 19, which have trim3 unlike trim4) |
| ota_inputs_swapped | cells/recava_ota.sch: the OTA's two input pins carry each other's label; the fast loop latches | row fast_regulation (R9's test) | 68 / 83 / 50 % (limit 2); iq_fast, startup_fast and kick print no figure (design notes, item 33) |
| miller_on_mirror_side | cells/recava_buf.sch: the Miller capacitor's stage-1 plate on d1 in place of o1 | row buffer_pm_fast | −39.8 to −32.5 degrees (limit 45) (design notes, item 32) |
| core_groups_swapped | layout/core.tcl: two trim groups' islands given each other's net | LVS (signoff/core.toml) | LVS mismatch |
| dnwell_tie_removed | layout/core.tcl: the deep n-well's tie contacts removed; the well floats, DRC, LVS and the extraction still pass | `make layout`'s well-net check (tests/test_layout.py, D9) | the build stops: the deep n-well is on no port |

## Crossings

`make crossings` (signoff/crossings/crossings.toml: the locked configuration plus four corners: ss at 1.62 V, 0 C
with typical R and C; ff at 1.62 V, 70 C, R and C low; ss at 1.62 V, 0 C with R and C low; ff at 1.98 V, 70 C with
R and C high), each block's shortest bench: trim (core), buffer_loop (buffer), fast_loop (bias and OTA), startup
(self-biased core and bias), edge and kick. Run once on the committed circuit; rows are judged as at the locked
corners.

| bench | ss cold | ff hot, 1.62 V | ss, R C low | ff, R C high |
|---|---|---|---|---|
| trim: code; tempco ppm/C, out27 %, line %/V | 24; 30.3, +2.84, 0.157 | 6; 16.9, +0.22, 0.169 | 24; 30.3, +2.84, 0.156 | 6; 15.2, +0.27, 0.169 |
| buffer_loop: pm slow / fast (deg), gbw fast (kHz) | 80.0 / 75.0, 387 | 73.5 / 70.8, 582 | 78.7 / 73.0, 504 | 76.7 / 74.6, 369 |
| fast_loop: pm (deg), g_margin (mV) | 90.6, 454 | 90.4, 363 | 90.4, 453 | 90.8, 436 |
| startup at 0 C: slow / fast (ms) | 17.7 / 17.1 | 3.5 / 3.4 | 17.7 / 17.2 | 3.3 / 3.2 |
| startup at 0 C after the lift's level clamp (G2): slow / fast (ms); brownout (ms) | 10.2 / 9.5; 0.74 | 3.3 / 3.2; 0.42 | 10.8 / 10.3; 0.94 | 2.3 / 0.90; 0.50 |
| after the off trim groups' park level (G1): trim code; tempco, out27, line | 24; 31.6, +2.89, 0.163 | 6; 22.4, +0.17, 0.184 | 24; 31.6, +2.89, 0.162 | 6; 20.0, +0.22, 0.184 |
| after the park level (G1): startup slow / fast (ms); brownout (ms) | **15.7** / **15.2**; 1.11 | 4.2 / 4.1; 0.43 | **16.7** / **16.2**; 1.03 | 1.7 / 1.6; 0.49 |
| edge: rise / fall (fC) | +0.069 / -0.113 | **+0.289 / -0.283** | +0.150 / **-0.189** | -0.040 / +0.034 |
| kick (mV) | 0.074 | 0.0004 | 0.167 | 0.0002 |
| kick after the park level (G1) (mV) | 0.071 | 0.0003 | 0.159 | 0.0007 |
| system: rise / fall (%), wake (us), resolved | 4.26 / 0.70, 7.6 | 3.63 / 0.86, 5.6 | **5.27** / 0.97, 6.5 | 2.69 / 0.57, 5.2 |
| system after the park level (G1) | 4.25 / 0.70, 7.6 | 3.63 / 0.86, 5.6 | **5.27** / 0.98, 6.5 | 2.69 / 0.57, 5.2 |

The rows after the off trim groups' park level (design review G1; design notes, item 48) are `make crossings`
(build/signoff/crossings.sim.trim+buffer_loop+fast_loop+startup+edge+kick) and `signoff sim
signoff/crossings/crossings.toml system --corner x_ss_cold,x_ff_hot_low,x_ss_rc_low,x_ff_rc_high` on the circuit of
that landing: buffer_loop, fast_loop and edge read as in the rows above to the digits shown; the start at ss cold and
at ss with R and C low passes the project's 15 ms target (15.7 and 16.7 ms; signoff/pending, budget_startup), every
locked row holds (startup_slow within its 20 ms), and mode_rise still misses at ss with R and C low (5.27 %).
The row after the lift's level clamp is `signoff sim signoff/crossings/crossings.toml startup --corner
x_ss_cold,x_ff_hot_low,x_ss_rc_low,x_ff_rc_high` on branch brownout-g2 (build/signoff/bo_crossings; design notes,
item 49): the lift lets go 15 to 29 % below vc's final value and within +2.2 % of its level on the return.

`make crossings` on the circuit of this landing (the mode rise repaired, design notes, item 43), and the system bench
at the same crossings (`signoff sim signoff/crossings/crossings.toml system`). Every block works, and every locked row
holds at the four crossings. The project's row mode_rise misses at ss with R and C low (5.27 %; signoff/pending,
crossing_mode_rise). The edge-charge budget misses fast and hot at the low supply (as on every circuit since the
first cut) and slow with R and C low (since CPB, the MIM on pb, which follows the capacitor corner while MXN/MXP's
cancellation follows the transistor corner; no run has isolated it). No row misses there (kick 0.17 mV against 0.5);
it stays in signoff/pending (budget_edge_crossing).
