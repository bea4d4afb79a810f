# Recava

Recava is a nanowatt, trimmed, buffered threshold-difference voltage reference for the always-on domain of a SKY130
wearable chip. A leakage device built from unit copies of nfet_01v8_lvt at V_GS = 0 biases a diode-connected
nfet_g5v0d10v5 (M2) with a long regular nfet_01v8 diode (M3) beside it; their V_GS, about 0.26 V, is the reference.
M3 takes its share of the current in a ratio that moves with temperature and so removes most of the curve's bow.
A native cascode holds the units' drains about 0.2 V above vc, so the supply reaches vc only faintly (0.15 to 0.17 %/V).
Five trim bits set the number of leakage units (N = 22 + code) and so the slope against temperature. A PMOS-input
two-stage Miller buffer drives the output. The `mode` pin selects a slow mode of about 9.5 nA for sleep or a fast mode
of about 1.32 uA, which holds the output while a SAR converter samples it. Supply 1.62 to 1.98 V, 0 to 70 C.

The whole circuit is built in kit transistors: four xschem leaves and a hand-written top level. The core
`recava_core` is drawn in Magic (`layout/core.tcl`), clean in DRC and LVS, and every row simulates its extraction.
A Verilog-A model (`model/recava.va`, compiled with OpenVAF) is fitted at each corner from block runs and agrees with
the transistors within 0.36 mV. The datasheet is **[docs/datasheet.md](docs/datasheet.md)**: pins, modes and timing,
every row with its view and run, the trim procedure, the model and the curves.

```
            vdd ──────────┬─────────────────────┬────────────────────────────┐
                          │                     │                            │
   trim0..4 ──► recava_core (drawn)      recava_bias ◄── mode        recava_buf ◄── mode
                MS shield (5 V diode),   PMOS diode ─► pb, pt        PMOS pair, 2-stage Miller
                native cascode MC to x   fed by leakage floor        unity gain: inn = out
                M1: lvt units, V_GS=0,   (cascode MCB, CPB to vdd)   inp ◄── vc
                drains on x, p-well      + follower ─ R (xhigh_po)   out ──► vref (2 pF + SAR)
                islands, deep n-well     g ▲     │ vr                mode: load-line delay
                on x) + trim groups        │     ▼
                M2 (5 V) ∥ M3 ─► vc    recava_ota (5T):              bypassed in slow mode
                recava_wells: the        inp=vc, inn=vr, out=g,
                islands' junctions       tail on pt
            vss ──────────┴─────────────────────┴────────────────────────────┘
```

| cell | view | ports |
|---|---|---|
| `recava` | spice/recava.spice, by hand | vdd vss vref mode trim0 trim1 trim2 trim3 trim4 |
| `recava_core` | cells/recava_core.sch, typed out by cells/recava_core_gen.py; drawn by layout/core.tcl | vdd vss vc trim0..trim4 d x s0 s1 s2 s3 s4 |
| `recava_wells` | build/recava_wells.spice, written by layout/core.tcl from the drawn wells | vdd vss d x vc s0 s1 s2 s3 s4 |
| `recava_bias` | cells/recava_bias.sch, drawn in xschem | vdd vss mode g vr pb pt |
| `recava_ota` | cells/recava_ota.sch, drawn in xschem | vdd vss inp inn out pt mode |
| `recava_buf` | cells/recava_buf.sch, drawn in xschem | vdd vss inp inn out pb mode |

`trim0` is the LSB; a 1 connects its group of leakage units to vc (N = 22 + code), a 0 parks it on the core's
node `park` through an NMOS switch driven by the group's own inverter. The parked units feed two of M2's units
there, as the on units feed M2, so that park sits near vc's level and a write moves little charge onto vc (design
review G1; docs/design-notes.md, item 48). `mode` = 1 is fast.

Ports added since the plan (the architecture's table of blocks lists the first four leaves' ports): `recava_core`
has `d x s0 s1 s2 s3 s4` after `trim4`. d is the shield's node (the cascode's drain); x is the native
cascode's source, which carries every M1 drain and the deep n-well; s0..s4 are the five trim groups' well nets.
SKY130's Magic extraction writes no p-well to deep-n-well junction, and LVS compares devices
only, so those junctions travel beside the drawn core in `recava_wells`, which reaches the wells only through these
ports (x is new with the cascode, design notes, item 38).
The buffer's `mode` port is used: in slow mode it shorts the delay on the buffer's load line (docs/design-notes.md,
item 22). `recava_ota` has `mode` after `pt`: in slow mode the OTA's inverting gate is its own output, so that it
follows vc and the fast loop's gate waits near its fast level (design review D1, E4; design notes, item 43).

## Results

Figures from `signoff run signoff/recava.toml` (the run that `make test` and CI make; tables in
build/signoff/recava/spec/), run on 2026-12-25 on the circuit of this landing (the off trim groups' park level, design review G1) and again by `.ci/run` on a clean clone with an empty HOME (the whole of `.ci/run` in 24 minutes on 8 cores; every figure of report.json the same), verdict **SIGNOFF PASS**, at the three corners of the locked limits:
tt (1.8 V, 27 C), ss (1.62 V, 0 C, high R and C), ff (1.98 V, 70 C, low R and C). The worst corner is named.

Views: every row simulates **recava_core extracted** by Magic (C only, `layout` key in signoff/recava.toml), with
`recava_wells` beside it and the other leaves as schematics; the trim bench's typical reference value (out27's
denominator) is the schematic core, as the architecture asks. signoff's table labels each row "on the schematic"
(the reason is signoff's; three of the five cells have no layout); each run folder's `cells.spice` begins
"recava_core, extracted by Magic", which is the check that stands in. The mismatch row runs on the extracted core too (the specification judges it on the schematic; the
extraction holds the same devices).

| row | limit | figure (worst) | corner | status | view |
|---|---|---|---|---|---|
| tempco | ≤ 150 ppm/°C | 31.6 ppm/°C (tt 30.3, ff 20.0) | ss | met | core extracted |
| out27 | within ±10 % | +2.89 % (tt +1.52, ff +0.22) | ss | met | core extracted |
| line_reg | ≤ 8 %/V | 0.184 %/V (tt 0.158, ss 0.160) | ff | met | core extracted |
| mismatch | ≥ 38 of 40 | 40 of 40 (share 1.0; codes 22 to 27, 26.6 to 40.0 ppm/°C, −1.3 to +2.5 %) | ss, 40 draws | met | core extracted |
| iq_slow | ≤ 25 nA | 9.45 nA | tt | met | core extracted |
| iq_fast | ≤ 2.5 µA | 1.32 µA | tt | met | core extracted |
| kick | ≤ 0.5 mV | 0.058 mV (ss 0.003, ff 0.0006) | tt | met | core extracted |
| buffer_pm_slow | ≥ 45° | 73.4° | ff | met | core extracted |
| buffer_pm_fast | ≥ 45° | 70.8° | ff | met | core extracted |
| fast_loop_pm | ≥ 45° | 90.3° | ff | met | core extracted |
| startup_slow | ≤ 20 ms | 14.3 ms (tt 5.7, ff 2.4)* | ss, 0 °C | met | core extracted |
| startup_fast | ≤ 20 ms | 13.8 ms (tt 5.5, ff 2.4)* | ss, 0 °C | met | core extracted |
| function_typical | ≤ 1 % | 0.021 % | tt | met | core extracted |
| function | ≤ 1 % | 0.035 % | ss | met | core extracted |
| model | ≤ 3 mV | 0.362 mV (tt 0.316, ff 0.329), 0 to 70 °C | ss | met | model against core extracted |
| line_reg_stretch (stretch) | ≤ 3 %/V | 0.184 %/V (tt 0.158, ss 0.160) | ff | met | core extracted |
| psrr_1k (stretch) | ≥ 40 dB | 35.1 dB (ss 54.8, ff 47.3) | tt | missed after three recorded attempts, gates nothing | core extracted |

\* With the start-up lift's level clamp (design review G2; docs/design-notes.md, item 49) and the off trim groups'
park level (design review G1; item 48), which slows the start at ss from 10.3 to 14.3 ms (15.3 ms after a 1 ms
ramp, over the project's 15 ms target: signoff/pending, budget_startup); before the clamp 17.7 and 17.1 ms at ss. The start-up cases at code 11111 and after a 1 ms ramp are in
the datasheet, "Start-up".

The project's own rows (signoff/recava.toml, not locked; system bench, the supply bench for fast_regulation, the
startup bench's dip for brownout):

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| mode_fall: worst deviation from the slow level, from the fall to 2 ms after it | ≤ 1 % | 0.74 % | 0.52 % | 0.88 % |
| mode_rise: worst deviation from the settled fast level in the 20 µs after the rise | ≤ 5 % | 3.54 % | 3.79 % | 3.79 % |
| wake: until vref holds within 0.5 mV of its level 200 µs after the rise | ≤ 20 µs | 6.3 µs | 8.8 µs | 4.3 µs |
| fast_regulation: abs(vr − vc) in % of vc once settled, fast mode (design review R9's test as a row) | ≤ 2 % | 1.00 % | 0.76 % | 1.12 % |
| brownout: vref to 1 % after a dip to 0 V for 100 µs with a 10 µs return, slow mode, 0 °C (design review G2; the start-up run above*) | ≤ 5 ms | 0.62 ms | 0.95 ms | 0.33 ms |

The system deck steps at 20 ns or less for 30 µs after each mode edge, and recava.post refuses a record that does
not (design review D1). At the crossing slow and cold with R and C low, mode_rise reads 5.27 % (signoff/pending,
crossing_mode_rise; docs/design-notes.md, item 43).

![system at tt](docs/system_tt.png)
![trimmed output against temperature at tt](docs/tempco_tt.png)

The plots come from that run's typical corner (`make plots`, docs/plots.py). Other figures at tt: trim code 14,
out27_mv = 258.0 mV (the typical schematic reference 254.2 mV at code 14), a trim step of about 4.5 µV/°C a code there
(the trim law's b = 250 µV/°C per unit of ln N, 0.65 unit a code, N = 36; about 18 ppm/°C), one unit per LSB (bit weights 0.94, 2.06, 4.00, 8.01, 15.99 LSB). With the drawn stress of every
unit (`signoff sim signoff/recava.toml trim --at stress=1 --corner tt,ss,ff`, design review D8) the codes are
16 / 25 / 7 at tt / ss / ff and the tempco 23.9 / 36.9 / 24.4 ppm/°C. The specification bounds the supply current
at tt and 27 °C only; in slow mode it follows the leakage that biases the core and reaches 104 nA at 70 °C at tt and 195 nA at ff (docs/datasheet.md,
"Supply current"). The same run's faults check catches the three planted circuit faults: trim3 and trim4 crossed at
the core's instance (row model, 9.1 to 10.2 mV), the OTA's input labels swapped (row fast_regulation, 50 to 83 %)
and the buffer's Miller capacitor on the mirror's side (row buffer_pm_fast, −40 to −33°). vref's DC load range (`make load`, design review D4, E5) is
0.30 nA drawn and 1.66 nA pushed in slow mode, 487 nA and 997 nA in fast mode, the worst over tt, ss, ff and 0 to
70 °C (docs/datasheet.md, "DC load range"; the slow-mode source limit is set by the buffer's phase margin, which falls
to 41.2° at the 0.5 mV limit of 0.37 nA: signoff/pending, with four recorded attempts, design notes item 46). The model gives no output without a supply and limits its
current as the buffer does (design notes, item 44); it recovers from a kick through the loop's two poles as the part does
(1.10 against 1.14 µs at tt), clamps vref to the rails under a DC load past a limit, draws its supply current from
vdd, and is fitted from 0 to 70 °C (item 47). A trim write in slow mode (`make codestep`, design review G1) no
longer throws vref high (14.9 % at ss, 0 °C before; now within 0.08 % beyond the two codes' levels), but a one-LSB
write at ss, 0 °C still takes 14.5 ms to settle within 0.02 %, against the project's 10 ms (signoff/pending,
codestep_write; design notes, item 48); the production procedure waits 45 ms a write, enough for the one-LSB
writes and an ascending pass from a settled 00000, not for 11111 -> 00000 from a settled 11111. The design-review
runs (`make review`), the crossings (`make crossings`), the long burst (`make burst`) and their results are in
docs/review.md; the architecture's budgets still missed are in signoff/pending, each with its figure.

## The drawn core

![recava_core drawn](docs/core_layout.png)

`layout/core.tcl` draws `recava_core` in Magic with the kit's device generators: 204 × 64 µm (13 055 µm²; 11 905 µm² before the
lift's level clamp, design notes, item 49). The M1
units sit in p-well islands in one deep n-well on x (the native cascode MC's source and every M1 drain; three n-tap ties along its bottom edge), common-centroid at island level (row B is row A turned 180 degrees: every trim group,
group 0's two half units included, shares the array's centroid). Every island has one outline, the kit's
four-finger device in its own p-tap ring, [dummy, unit, unit, dummy], so that every unit finger sees the same
diffusion, (sa, sb) = (1.08, 1.87) µm or its mirror (design review D8); groups 0 and 1 and two of the 22 fixed units
stand in islands of one unit and an off dummy (gate on vss) in the twin's place, and no device has both its drain and its source on x (Magic's
ext2spice would give such a device all of x's n-diffusion as a junction; design notes, item 37). One all-vss island
closes each row. M2, M3, the shield MS, MC, the start-up
lift (MK, MPU, CPOR) with its level clamp (MPR beside CPOR, the four M2R units in a row of their own under the lift),
the off trim groups' park level (the three M2P units, left of M2R in that row; design review G1, design notes, item 48),
the switches with their inverters and the MIM on d sit below the array. It writes
`recava_wells` from the drawn islands, on the nets that Magic finds on the saved cell's wells, and stops when a
well (an island or the deep n-well) is on no port of the core (tests/test_layout.py removes the deep n-well's tie
contacts and expects that stop; design review D9). `signoff run signoff/core.toml` (kind analog): **SIGNOFF PASS**:
zero DRC errors, LVS match, C-only extraction, the row vc_code0 (240.6 / 238.5 / 243.4 mV at tt / ss / ff, within 214 to
260 mV, ±10 % of the schematic's 237.2 mV) and the planted floor-plan fault (two trim groups' islands given each
other's net) caught by LVS. C(vc) at ss, 0 °C, code 00000 on the core alone (bench core) is 632.2 fF extracted,
tau 5.68 ms with the park level (628.7 fF and 5.59 ms before it; 5.92 ms and 666 fF with the buffer's and OTA's gates, bench tau; `signoff sim signoff/recava.toml tau
--corner ss` on branch brownout-g2, 5.91 ms and 666 fF before the clamp); with d and x held,
`python3 layout/ccount.py ss 0` counts 958.5 fF against 943.8 fF extracted (941.8 before the park level, 941.7 before the
clamp) (the count with the islands' area term as the view holds it: 943.2 fF, 0.06 %).

## Use

    make          # the drawn core and its wells' junctions, netlists of the leaves, then every bench at tt
                  # (each row under its own conditions; results in build/typical.txt)
    make test     # pytest, then `signoff run` on each configuration in signoff/ (recava.toml, core.toml)

Also: `make sim BENCH=kick CORNER=ss` (one bench at one corner; `AT=fast=1` for a mode), `make review` (gmin, tau,
edge and fast_loop at every corner; currents and vccaps at tt), `make crossings` (each block's shortest bench at the
crossings of signoff/crossings/crossings.toml, outside CI), `make burst` (design review D2: 300 sampling kicks at ss,
outside CI, about 15 minutes; `SCHEMATIC=1` simulates the core's schematic; build/burst.txt), `make load` (vref's DC load range, outside CI; build/load.txt), `make codestep` (trim writes in slow
mode, ss at 0 °C, tt and ff at 27 °C, outside CI; build/codestep.txt), `make model-card` (the typical card that the
model's defaults must equal), `make layout` (the drawn
core alone), `make schematics` (types out the core's unit array again), `make plots`, `make model-records` (bench
model at every corner, then the trim law and trimmed curves on the model; docs/model-records.md),
`make datasheet-runs` (the datasheet's runs, one `signoff sim` a bench, minutes, outside CI) and
`make datasheet-plots` (docs/ds_*.png from them).

The project needs these tools on PATH: `signoff` (this machine's sign-off command, which judges every row), ngspice,
xschem, Magic (and netgen, which `signoff` calls for LVS), and the SKY130 kit under $PDK_ROOT; Python 3 with numpy,
scipy, pytest and matplotlib (requirements.txt), which `make` installs itself before anything imports them (design
review G9; `.ci/run` installs only make, Python and pip and leaves the rest to `make`). The last line of `signoff run` is the verdict: only **SIGNOFF
PASS** is signed off; both configurations end SIGNOFF PASS. OpenVAF compiles the model (`make`).

## Layout of the project

- `cells/`: the leaves (xschem schematics and symbols): recava_bias, recava_ota and recava_buf drawn, recava_core's
  regular unit array typed out by `cells/recava_core_gen.py`;
  `cells/recava_pw2dn.sym` is the well junction symbol.
- `layout/core.tcl`: draws recava_core into build/layout/ and writes build/recava_wells.spice; `layout/ccount.py`
  counts C(vc) and C(s_k) part by part against the extraction. Nothing drawn is committed.
- `spice/recava.spice`: the top level. `spice/make_pw2dn.py` writes the kit's p-well to deep-n-well junction with
  its series resistance at zero (build/recava_pw2dn.spice), because the kit's value breaks ngspice, and a
  leakage-only copy of it for the area that Magic already counts as capacitance.
- `benches/`: plain ngspice decks (supply, kick, buffer_loop, fast_loop, startup, system, psrr, supplystep, core,
  and the review runs gmin, tau, edge, currents, vccaps, burst, codestep). trim and trim_mc are command benches in `recava/bench_trim.py`.
- `model/recava.va`: the Verilog-A model of the whole IP.
- `recava/`: the production trim procedure (`trim.py`), the measurements (`measure.py`, `post.py`), the ngspice
  call of the command benches (`spice.py`), the model's fit (`model_fit.py`), its bench (`bench_model.py`) and its
  records (`model_records.py`). Tests in `tests/`, with case files in `tests/cases/` and the planted faults (three
  in circuits, one in the layout) in `tests/faults/`.
- `signoff/recava.toml`: the configuration of every locked row; `signoff/recava.limits.toml`: the locked limits,
  an equal copy; `signoff/core.toml`: the drawn core's own checks; `signoff/crossings/`: the crossings (not run by
  CI); `signoff/pending`: what is not met or not built.
- `docs/design-notes.md`: each design failure with its cause and fix. `docs/review.md`: each design-review finding
  and the run that shows it. `docs/datasheet.md`: the datasheet, its plots drawn by docs/datasheet_plots.py.
  `docs/model-records.md`: the records made with the model (generated by `make model-records`).

## Production trim

`recava.trim.pick_code(readings)` takes the slow-mode output at 0 °C and 70 °C for every code,
`{code: (v_0C, v_70C)}` in volts, and returns the code whose two readings lie closest together (the smallest
slope), with that slope and where the slope crosses zero. A missing code, a reading that is not a pair of finite
numbers, a reading outside 0.05 to 0.9 V, or an empty set raises `TrimError` with the reason; there is no default
code.
