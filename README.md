# Recava

Recava is a nanowatt, trimmed, buffered threshold-difference voltage reference for the always-on domain of a SKY130
wearable chip. A leakage device built from unit copies of nfet_01v8_lvt at V_GS = 0 biases a diode-connected
nfet_g5v0d10v5; its V_GS, about 0.28 V, is the reference. Five trim bits set the number of leakage units and so the
slope against temperature. A PMOS-input two-stage Miller buffer drives the output. The `mode` pin selects a slow mode
of about 12 nA for sleep or a fast mode of about 1.3 uA, which holds the output while a SAR converter samples it.
Supply 1.62 to 1.98 V, 0 to 70 C.

The whole circuit is built as first-cut kit transistors: four xschem leaves and a hand-written top level. The core is
not drawn yet, and the Verilog-A model is not written yet (see signoff/pending).

```
            vdd ──────────┬─────────────────────┬────────────────────────────┐
                          │                     │                            │
   trim0..4 ──► recava_core              recava_bias ◄── mode        recava_buf ◄── mode
                MS shield (5 V diode)    PMOS diode ─► pb, pt        PMOS pair, 2-stage Miller
                M1: lvt units, V_GS=0,   fed by leakage floor        unity gain: inn = out
                body on source (p-well)  + follower ─ R (xhigh_po)   inp ◄── vc
                + binary trim groups       g ▲     │ vr              out ──► vref (2 pF + SAR)
                M2: 5 V diode ─► vc          │     ▼
                          │              recava_ota (5T): inp=vc, inn=vr, out=g, tail on pt
            vss ──────────┴─────────────────────┴────────────────────────────┘
```

| cell | view | ports |
|---|---|---|
| `recava` | spice/recava.spice, by hand | vdd vss vref mode trim0 trim1 trim2 trim3 trim4 |
| `recava_core` | cells/recava_core.sch, typed out by cells/recava_core_gen.py | vdd vss vc trim0..trim4 |
| `recava_bias` | cells/recava_bias.sch, typed out by cells/recava_loop_gen.py | vdd vss mode g vr pb pt |
| `recava_ota` | cells/recava_ota.sch, typed out by cells/recava_loop_gen.py | vdd vss inp inn out pt |
| `recava_buf` | cells/recava_buf.sch, typed out by cells/recava_buf_gen.py | vdd vss inp inn out pb mode |

`trim0` is the LSB; a 1 connects its group of leakage units (N = 24 + 2·code). `mode` = 1 is fast. The buffer does
not use its `mode` pin: all its currents follow pb, so one compensation capacitor serves both modes.

## Results

Figures from `signoff run signoff/recava.toml` (the run that `make test` and CI make; tables in
build/signoff/recava/spec/), run on 2026-12-24 on the committed circuit, at
the three corners of the locked limits: tt (1.8 V, 27 C), ss (1.62 V, 0 C, high R and C), ff (1.98 V, 70 C, low R
and C). Every figure is from the **schematic** (kit transistors, estimated junction areas and wire loads); nothing is
extracted yet and there is no model yet. The worst corner is named.

| row | limit | figure (worst) | corner | status | view |
|---|---|---|---|---|---|
| tempco | ≤ 150 ppm/°C | 109.6 ppm/°C (tt 105.2, ff 97.7) | ss | met | schematic; the row is judged extracted: pending `core_layout` |
| out27 | within ±10 % | −1.32 % (ss +0.85) | ff | met | schematic; judged extracted: pending |
| line_reg | ≤ 8 %/V | 5.96 %/V (tt 3.70, ff 4.13) | ss | met | schematic; judged extracted: pending |
| mismatch | ≥ 38 of 40 | 40 of 40 (share 1.0) | ss, 40 draws | met | schematic |
| iq_slow | ≤ 25 nA | 12.0 nA | tt | met | schematic |
| iq_fast | ≤ 2.5 µA | 1.33 µA | tt | met | schematic |
| kick | ≤ 0.5 mV | **0.61 mV** (tt 0.06, ff 0.001) | ss | **pending** | schematic |
| buffer_pm_slow | ≥ 45° | 61.5° | ff | met | schematic |
| buffer_pm_fast | ≥ 45° | 60.0° | ff | met | schematic |
| fast_loop_pm | ≥ 45° | 90.1° | ff | met | schematic |
| startup_slow | ≤ 20 ms | 15.3 ms | ss, 0 °C | met | schematic |
| startup_fast | ≤ 20 ms | 14.8 ms | ss, 0 °C | met | schematic |
| function_typical | ≤ 1 % | 0.026 % | tt | met | schematic |
| function | ≤ 1 % | 0.42 % | ss | met | schematic |
| model | ≤ 3 mV | not built | | **pending** | model |
| line_reg_stretch (stretch) | ≤ 3 %/V | 5.96 %/V | ss | missed, gates nothing | schematic |
| psrr_1k (stretch) | ≥ 40 dB | 4.8 dB (tt 7.0, ff 25.1) | ss | missed, gates nothing | schematic |

![system at tt](docs/system_tt.png)
![trimmed output against temperature at tt](docs/tempco_tt.png)

The plots come from that run's typical corner (`make plots`, docs/plots.py). Other figures that the benches print at tt (`make`, which writes build/typical.txt): trim code 13 at tt,
out27_mv = 283.6 mV, buffer GBW 4.7 kHz slow and 351 kHz fast, fast-loop unity gain at 60 kHz with
g_margin_mv = 453 mV, wake_us = 9.6 µs. The design-review runs (`make review`) and their budgets are in
docs/review.md; what is missed is in signoff/pending.

## Use

    make          # netlists of the xschem leaves into build/, then every bench at tt (results in build/typical.txt)
    make test     # pytest, then `signoff run` on each configuration in signoff/

Also: `make sim BENCH=kick CORNER=ss` (one bench at one corner; `AT=fast=1` for a mode), `make review` (gmin, tau,
edge and fast_loop at every corner), `make schematics` (types out the generated schematics again).

The project needs these tools on PATH: `signoff` (this machine's sign-off command, which judges every row), ngspice,
xschem, and the SKY130 kit under $PDK_ROOT; Python 3 with numpy, scipy, pytest and matplotlib (requirements.txt).
The last line of `signoff run` is the verdict: only **SIGNOFF PASS** is signed off. Until the model, the drawn core,
the planted faults and the datasheet exist, and the rows in signoff/pending are met, the verdict is SIGNOFF OPEN.

## Layout of the project

- `cells/`: the leaves (xschem schematics and symbols) and the scripts that type out the regular ones;
  `cells/recava_pw2dn.sym` is the well junction symbol.
- `spice/recava.spice`: the top level. `spice/make_pw2dn.py` writes the kit's p-well to deep-n-well junction with
  its series resistance at zero (build/recava_pw2dn.spice), because the kit's value breaks ngspice.
- `benches/`: plain ngspice decks (supply, kick, buffer_loop, fast_loop, startup, system, psrr, and the review
  runs gmin, tau, edge). trim and trim_mc are command benches in `recava/bench_trim.py`.
- `recava/`: the production trim procedure (`trim.py`), the measurements (`measure.py`, `post.py`) and the
  ngspice call of the command benches (`spice.py`). Tests in `tests/`, with case files in `tests/cases/`.
- `signoff/recava.toml`: the configuration; `signoff/recava.limits.toml`: the locked limits, an equal copy;
  `signoff/pending`: what is not met or not built.
- `docs/design-notes.md`: each design failure with its cause and fix. `docs/review.md`: each design-review finding
  and the run that shows it.

## Production trim

`recava.trim.pick_code(readings)` takes the slow-mode output at 0 °C and 70 °C for every code,
`{code: (v_0C, v_70C)}` in volts, and returns the code whose two readings lie closest together (the smallest
slope), with that slope and where the slope crosses zero. A missing code, a reading that is not a pair of finite
numbers, a reading outside 0.05 to 0.9 V, or an empty set raises `TrimError` with the reason; there is no default
code.
