# Recava datasheet

Nanowatt, trimmed, buffered voltage reference for SKY130, about 0.26 V, with a slow mode for sleep and a fast mode
that holds the output while a SAR converter samples it.

## Where the figures come from

Every figure below names its run. Three sets of runs made them, all on 2026-12-25 on the committed circuit
(commit 9e4e3ef; the netlists that `make` writes are the same device for device since commit 2c92509, review C7):

- **`signoff run signoff/recava.toml`**, the run that `make test` and CI make: every row of the specification at
  tt, ss and ff, with verdict SIGNOFF PASS (table in build/signoff/recava/spec/table.md and values.csv); `.ci/run`
  on a clean clone gave the same values.csv. The
  specification table below comes from it.
- **`make datasheet-runs`**, which calls `signoff sim signoff/recava.toml` once a bench, one bench at a time; each
  bench's run folders are under `build/signoff/recava.sim.BENCH/spec/BENCH/` and its printed figures are kept in
  `build/datasheet_runs_BENCH.txt`. Each `signoff sim` of it exited 0 but the supply bench's, which exits 1 because
  it judges iq_slow (≤ 25 nA, specified at tt and 27 °C) at 35 and 70 °C as well (see Supply current). Every
  figure it shares with `signoff run` is the same.
- **`make model-records`**: bench `model` at tt, ss and ff (build/signoff/recava.sim.model/), then the records made
  with the model that it fitted (docs/model-records.md).

The plots are drawn from those folders by `make datasheet-plots` (docs/datasheet_plots.py, whose docstring lists
each plot's bench, corners and run folders).

Each figure is marked with its view:

- **extracted**: `recava_core` extracted by Magic (C only) from layout/core.tcl, with its wells' junctions
  (`recava_wells`) beside it, and the bias, OTA and buffer as transistor-level schematics. This is how
  signoff/recava.toml simulates every bench. signoff's printed rows say "on the schematic" (its label: three of the
  five cells have no layout); each run folder's `cells.spice` begins "recava_core, extracted by Magic", which
  docs/datasheet_plots.py checks for every run it plots.
- **schematic**: the schematic core (a run with `--schematic` has every cell as its schematic). The one schematic
  figure here is the typical reference value inside out27, which the trim bench always simulates on the schematic
  core.
- **model**: the Verilog-A model model/recava.va (OpenVAF), with the parameters that bench `model` fitted at that
  corner.

Corners: tt (typical, 1.8 V, 27 °C), ss (slow, 1.62 V, 0 °C, resistors and capacitors high), ff (fast, 1.98 V,
70 °C, resistors and capacitors low). Where a bench sweeps temperature or sets its own (trim, supply, startup), the
corner names the process, supply and passives, and the temperature is the one stated.

## What Recava is

Recava is a threshold-difference voltage reference for the always-on domain of a SKY130 wearable chip. A leakage
device built from unit copies of nfet_01v8_lvt at V_GS = 0 biases a diode-connected 5 V NMOS (nfet_g5v0d10v5) with a
long nfet_01v8 diode beside it; their V_GS, about 0.26 V, is the reference. Five trim bits set the number of leakage
units (N = 20 + code) and so the slope against temperature, which production trims from readings at 0 and 70 °C. A
PMOS-input two-stage Miller buffer in unity gain drives the output. The `mode` pin selects a slow mode of nanoamps
for sleep, or a fast mode of about 1.1 to 1.9 µA that holds the output within 0.5 mV while a SAR converter's 200 fF
sampling capacitor is connected to it. The IP holds no logic: trim and mode are static pins.

## Pins

Subcircuit `recava` (spice/recava.spice): `vdd vss vref mode trim0 trim1 trim2 trim3 trim4`.

| pin | direction | level | function |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | supply |
| vss | ground | 0 V | ground |
| vref | output | about 0.26 V: 259.7 to 265.5 mV at 27 °C trimmed (tt, ss, ff; trim run, extracted) | the reference, from the buffer; load 2 pF plus a 200 fF sampling capacitor |
| mode | input | static CMOS level, 0 or vdd | 1 = fast, 0 = slow; drives gates only (a switch in the bias, one in the buffer) |
| trim0..trim4 | input | static CMOS levels, 0 or vdd | trim code, trim0 the LSB; a 1 connects its group of 2^k leakage units (N = 20 + code); each drives a switch's gate and the group's own inverter |

The pins come from the always-on domain as static levels; in every bench they rise with the supply and are driven
through 1 kΩ. The core's output `vc` never leaves the IP.

## Operating conditions

From the Recava specification ("The product"):

| condition | value |
|---|---|
| supply vdd | 1.62 to 1.98 V |
| temperature | 0 to 70 °C |
| load on vref | 2 pF, plus in fast mode a 200 fF sampling capacitor that is reset to ground and connected for 5 µs of every 10 µs |
| supply ramp at power-up | 10 µs (the start-up figures below) |

## Reference output and trim

Trim run (`signoff sim signoff/recava.toml trim --corner tt,ss,ff`, build/signoff/recava.sim.trim), slow mode, DC
operating points; each corner trimmed by the production procedure at its own supply, then swept 0 to 70 °C in 5 °C
steps (box method, normalised to the 27 °C value). View: extracted.

| figure | tt | ss | ff |
|---|---|---|---|
| picked code | 12 | 22 | 4 |
| slope at the picked code (µV/°C) | −2.01 | −0.929 | +0.114 |
| tempco, box, 0 to 70 °C (ppm/°C) | 27.0 | 31.1 | 18.0 |
| vref at 27 °C (mV) | 262.68 | 265.47 | 259.70 |
| vref at 27 °C against the typical value (%) | +0.41 | +1.47 | −0.73 |
| line regulation, 1.62 to 1.98 V (%/V) | 3.48 | 3.22 | 4.17 |

The typical value against which out27 is read is 261.62 mV at code 11: the tt corner at 1.8 V and 27 °C, trimmed
the same way, **schematic** core (the same trim run).

![trimmed vref against temperature, tt ss ff](ds_tempco.png)

*ds_tempco.png: vref at each corner's picked code, 0 to 70 °C; trim run (build/signoff/recava.sim.trim/spec/trim/{tt,ss,ff}/corner_trimmed.log), extracted.*

The trim law, the slope against every code, is a record too long for CI, so it comes from the Verilog-A model fitted
at each corner (`make model-records`, docs/model-records.md): the slope moves by 5.66 / 4.90 / 6.47 µV/°C a code at
tt / ss / ff (about 22 ppm/°C a code at tt), from −89.6 to +86.0 µV/°C over the 32 codes at tt. On the model, the
production procedure picks codes 12 / 22 / 5 at tt / ss / ff; the transistors pick 12 / 22 / 4 (trim run above).
View: model.

![trim law from the model, tt ss ff](ds_trim_law.png)

*ds_trim_law.png: the slope of vref from 0 to 70 °C (least-squares line over 5 °C steps) at each of the 32 codes,
slow mode, each corner's supply; the compiled model with the card of bench model's run at that corner
(build/model/trim_law_{tt,ss,ff}.csv, `make model-records`), model.*

### Mismatch

Trim-mismatch run (`signoff sim signoff/recava.toml trim_mc --corner ss --samples 40`,
build/signoff/recava.sim.trim_mc), 40 fixed-seed mismatch draws at ss (1.62 V, 0 °C), each trimmed by the production
procedure; dev_pct is the 27 °C output against the trimmed nominal at ss (code 22, 265.47 mV, same run). View:
extracted (the specification judges this row on the schematic; the extraction holds the same devices).

| figure | result |
|---|---|
| draws within 250 ppm/°C and ±5 % | 40 of 40 |
| picked code | 21 to 25 (σ 1.13): 8 at 21, 15 at 22, 7 at 23, 9 at 24, 1 at 25 |
| tempco after trim (ppm/°C) | 22.8 to 35.3 (σ 3.64) |
| dev_pct (%) | −1.80 to +1.73 (σ 0.739) |

![mismatch histograms, ss, 40 draws](ds_mismatch.png)

*ds_mismatch.png: picked code, tempco after trim and dev_pct of the 40 draws, with the row's 250 ppm/°C and ±5 %;
trim_mc run at ss (build/signoff/recava.sim.trim_mc/spec/trim_mc/ss_sample_1..40/command.log), extracted.*

## Modes and their timing

`mode` = 0 is slow (nanoamps, for sleep); `mode` = 1 is fast: the bias forces the core voltage across a resistor
through an OTA and an NMOS follower, and the buffer's bias rises with it. Both modes give the
same output: in the system run the fast-mode level at 200 µs after the rise and every reading under sampling stay
within 0.010 / 0.040 / 0.006 % (tt / ss / ff) of the slow-mode level before the rise (hold_pct).

System run (`signoff sim signoff/recava.toml system --corner tt,ss,ff`, build/signoff/recava.sim.system): supply
ramp, slow mode until settled, mode rises at 30 ms, six 200 fF kicks from 200 µs after the rise, mode falls 270 µs
after the rise; code 10000; 2 pF load. View: extracted.

| figure | row limit | tt | ss | ff |
|---|---|---|---|---|
| wake: from the rise until vref holds within 0.5 mV of its level 200 µs after the rise (µs) | ≤ 20 | 9.5 | 10.8 | 7.2 |
| mode_rise: worst deviation from the settled fast level in the 20 µs after the rise (%) | ≤ 5 | 3.51 | 3.87 | 3.21 |
| mode_fall: worst deviation from the slow level from the fall to 2 ms after it (%) | ≤ 1 | 0.48 | 0.40 | 0.46 |
| hold_pct: worst deviation at the checkpoints from the slow level (%) | ≤ 1 | 0.010 | 0.040 | 0.006 |

A converter that samples vref waits the wake time after it raises `mode`; the kick figures below were taken from
200 µs after the rise. The rest of the chip may use vref through both edges within the mode_rise and mode_fall
deviations.

![mode rise and fall, tt ss ff](ds_modes.png)

*ds_modes.png: vref deviation around the rise (against the settled fast level, 20 µs window shaded) and after the
fall (against the slow level); system run (build/signoff/recava.sim.system/spec/system/{tt,ss,ff}/system.txt),
extracted.*

### Sampling kicks in fast mode

Kick run (`signoff sim signoff/recava.toml kick --corner tt,ss,ff`, build/signoff/recava.sim.kick): fast mode from
the slow-mode operating point, code 10000; from 200 µs after mode rises a kit transmission gate connects a 200 fF
capacitor, reset to 0 V, to vref for 5.1 µs every 10 µs, six times. err_mv is the worst error 5 µs after each
connect against the fast-mode DC operating point. View: extracted.

| figure | row limit | tt | ss | ff |
|---|---|---|---|---|
| kick err_mv (mV) | ≤ 0.5 | 0.044 | 0.094 | 0.0006 |
| fast-mode operating point of vref, code 10000 (mV) | | 266.79 | 260.60 | 278.47 |

![kick response, fast mode, tt ss ff](ds_kick.png)

*ds_kick.png: vref minus its fast-mode operating point over the six kicks, whole and zoomed on the readings; kick run
(build/signoff/recava.sim.kick/spec/kick/{tt,ss,ff}/kick.txt), extracted.*

## Start-up

Start-up run (`signoff sim signoff/recava.toml startup --corner tt,ss,ff`, build/signoff/recava.sim.startup): 10 µs
supply ramp at 0 °C (the rows' temperature, at every corner), code 00000 (the least core current), 2 pF load, mode
held at 0 or rising with the supply. t_ms is the time after the ramp after which vref and the supply current both
stay within 1 % of their final values (the last 10 % of a 40 ms record); in fast mode it counts only if the fast
loop regulates. View: extracted.

| figure | row limit | tt | ss | ff |
|---|---|---|---|---|
| startup_slow, 0 °C (ms) | ≤ 20 | 7.89 | 17.95 | 3.33 |
| startup_fast, 0 °C (ms) | ≤ 20 | 7.70 | 17.52 | 3.25 |

vref rises with the ramp, overshoots and settles from above; ss at 0 °C is the slowest (the core's current is
least there).

![start-up, vref](ds_startup.png)

*ds_startup.png: vref against time after the ramp, in % of its final value, with the 1 % band and each t_ms;
start-up run (build/signoff/recava.sim.startup/spec/startup/{tt,ss,ff}_fast_{0,1}_temp_0/startup.txt), extracted.*

![start-up, supply current](ds_startup_idd.png)

*ds_startup_idd.png: supply current during the same start-ups; start-up run, extracted.*

## Supply current

Supply run (`signoff sim signoff/recava.toml supply --corner tt,ss,ff --at temp=0,35,70`,
build/signoff/recava.sim.supply): code 11111 (the most current), no sampling, 2 pF load, mean over the last 20 % of
a settled 10 ms transient after a 10 µs ramp; each corner's supply (tt 1.8 V, ss 1.62 V, ff 1.98 V). View:
extracted.

| mode | corner | 0 °C | 35 °C | 70 °C |
|---|---|---|---|---|
| slow (nA) | tt | 1.86 | 19.5 | 127 |
| | ss | 0.81 | 9.20 | 65.5 |
| | ff | 4.28 | 40.9 | 248 |
| fast (µA) | tt | 1.335 | 1.364 | 1.486 |
| | ss | 1.153 | 1.144 | 1.204 |
| | ff | 1.613 | 1.679 | 1.916 |

At tt and 27 °C, `signoff run` gives 11.9 nA slow (row iq_slow, ≤ 25 nA) and 1.35 µA fast (row iq_fast,
≤ 2.5 µA), extracted. The specification bounds the supply current at tt and 27 °C only. The slow-mode current
follows the leakage that biases the core: it rises about tenfold from 0 to 35 °C and six- to sevenfold from 35
to 70 °C, and lies above 25 nA at tt and 70 °C (127 nA), at ss and 70 °C (65.5 nA) and at ff from 35 °C (40.9 nA;
248 nA at 70 °C). An integrator budgeting the sleep current over 0 to 70 °C reads this table, not the 27 °C row.

![supply current against temperature, both modes](ds_supply.png)

*ds_supply.png: supply current at 0, 35 and 70 °C, slow mode (log scale) and fast mode, tt ss ff; supply run
(build/signoff/recava.sim.supply/spec/supply/{tt,ss,ff}_fast_{0,1}_temp_{0.0,35.0,70.0}/post.log), extracted.*

## Production trim

The trim code sets the slope of vref against temperature. Production reads vref in slow mode at 0 °C and at 70 °C
for each of the 32 codes, at the part's supply, and burns the code whose two readings lie closest together:

    slope(code) = (V(code, 70 °C) − V(code, 0 °C)) / 70 °C        code = argmin |slope(code)|

Of two codes with equally small slopes, the lower is taken (it draws less current). The procedure is
`recava.trim.pick_code` (recava/trim.py, Python with numpy and scipy):

```python
from recava import trim

readings = {code: (v_0c, v_70c) for code, v_0c, v_70c in tester_readings}   # volts, all 32 codes
result = trim.pick_code(readings)
result.code              # the code to burn
result.slope_uv_per_c    # signed slope at that code, uV/C
result.ideal_code        # where the interpolated slope crosses zero (nan if it never does)
result.bracketed         # the slope changes sign inside the trim range
trim.code_bits(result.code)   # [trim0, trim1, trim2, trim3, trim4]
```

It never falls back to a default code: a missing code, a code outside 0..31, a reading that is not a pair of finite
numbers, a reading outside 0.05 to 0.9 V, or an empty set raises `trim.TrimError` with the reason. The trim bench
(recava/bench_trim.py) runs this same procedure on simulated DC readings of the whole IP (slow mode, pins driven
through 1 kΩ), which is how every trimmed figure above was made.

## Layout

The core `recava_core` is drawn in Magic (layout/core.tcl): 184 × 58 µm (10 742 µm²), clean in DRC and LVS
(`signoff run signoff/core.toml`, SIGNOFF PASS, the run that CI makes). The leakage units sit in p-well islands in one deep n-well, common-centroid at
island level, with dummies at the row ends. The bias, OTA and buffer are not drawn yet, so the whole IP's area is not
known.

![recava_core drawn](core_layout.png)

*core_layout.png: the drawn core (docs/core_layout.py from the GDS that layout/core.tcl writes).*

## Plots

| plot | what | run | view |
|---|---|---|---|
| ds_tempco.png | trimmed vref against temperature, tt ss ff | trim | extracted |
| ds_mismatch.png | 40 mismatch draws at ss: code, tempco, dev_pct | trim_mc | extracted |
| ds_modes.png | mode rise and fall, tt ss ff | system | extracted |
| ds_kick.png | six sampling kicks in fast mode, tt ss ff | kick | extracted |
| ds_startup.png, ds_startup_idd.png | start-up at 0 °C, both modes, tt ss ff | startup | extracted |
| ds_supply.png | supply current at 0, 35, 70 °C, both modes, tt ss ff | supply | extracted |
| ds_trim_law.png | the trim law: slope against code, tt ss ff | model-records | model |
| core_layout.png | the drawn core | layout/core.tcl | layout |

## Specification table

Every row of the Recava specification ("Rows"), with the project's own rows after it, from `signoff run
signoff/recava.toml` (see "Where the figures come from"). A row holds at every corner unless it names fewer. View:
extracted (the core extracted, the other blocks as schematics) for every figure, but the model row, which compares
the model with the transistors (core extracted). out27 is read against the typical value on the schematic core.

| row | limit | tt | ss | ff | worst | status | view |
|---|---|---|---|---|---|---|---|
| tempco: after trim, 0 to 70 °C, box, slow mode | ≤ 150 ppm/°C | 27.0 | 31.1 | 18.0 | 31.1 (ss) | met | extracted |
| out27: 27 °C output after trim against the typical value | within ±10 % | +0.41 | +1.47 | −0.73 | +1.47 (ss) | met | extracted (reference: schematic) |
| line_reg: 1.62 to 1.98 V, slow mode | ≤ 8 %/V | 3.48 | 3.22 | 4.17 | 4.17 (ff) | met | extracted |
| mismatch: share of 40 draws at ss trimming to ≤ 250 ppm/°C and within 5 % | ≥ 0.95 | | 1.0 (40 of 40) | | 1.0 | met | extracted |
| iq_slow: supply current, slow mode, 27 °C | ≤ 25 nA | 11.9 nA | | | 11.9 (tt) | met | extracted |
| iq_fast: supply current, fast mode, 27 °C | ≤ 2.5 µA | 1.35 µA | | | 1.35 (tt) | met | extracted |
| kick: error 5 µs after each 200 fF kick | ≤ 0.5 mV | 0.044 | 0.094 | 0.0006 | 0.094 (ss) | met | extracted |
| buffer_pm_slow: 2 pF | ≥ 45° | 78.7 | 81.7 | 74.9 | 74.9 (ff) | met | extracted |
| buffer_pm_fast: 2 pF + 200 fF | ≥ 45° | 75.8 | 78.1 | 72.6 | 72.6 (ff) | met | extracted |
| fast_loop_pm: OTA, follower, resistor | ≥ 45° | 90.5 | 90.8 | 90.3 | 90.3 (ff) | met | extracted |
| startup_slow: 10 µs ramp, 0 °C | ≤ 20 ms | 7.89 | 17.95 | 3.33 | 17.95 (ss) | met | extracted |
| startup_fast: 10 µs ramp, 0 °C, loop regulating | ≤ 20 ms | 7.70 | 17.52 | 3.25 | 17.52 (ss) | met | extracted |
| function_typical: whole circuit over mode changes and sampling | ≤ 1 % | 0.010 | | | 0.010 (tt) | met | extracted |
| function: the same at every corner | ≤ 1 % | 0.010 | 0.040 | 0.006 | 0.040 (ss) | met | extracted |
| model: Verilog-A model against the transistors, 0 to 70 °C | ≤ 3 mV | 0.303 | 0.436 | 0.359 | 0.436 (ss) | met | model against extracted |
| line_reg_stretch (stretch, gates nothing) | ≤ 3 %/V | 3.48 | 3.22 | 4.17 | 4.17 (ff) | missed | extracted |
| psrr_1k: slow mode, 1 kHz (stretch, gates nothing) | ≥ 40 dB | 20.6 | 31.9 | 29.9 | 20.6 (tt) | missed | extracted |
| mode_fall (project): deviation from the slow level, fall to 2 ms after | ≤ 1 % | 0.48 | 0.40 | 0.46 | 0.48 (tt) | met | extracted |
| mode_rise (project): deviation from the fast level, 20 µs after the rise | ≤ 5 % | 3.51 | 3.87 | 3.21 | 3.87 (ss) | met | extracted |
| wake (project): until within 0.5 mV of the level 200 µs after the rise | ≤ 20 µs | 9.5 | 10.8 | 7.2 | 10.8 (ss) | met | extracted |
| fast_regulation (project): abs(vr − vc) in % of vc, fast mode (design review R9) | ≤ 2 % | 0.89 | 0.66 | 0.96 | 0.96 (ff) | met | extracted |

Every binding row is met; the two stretch rows are missed and gate nothing. The same run's faults check catches all
three planted circuit faults (trim3 and trim4 crossed at the core: model row; the OTA's input labels swapped:
fast_regulation; the Miller capacitor on the mirror's side: buffer_pm_fast), and `signoff run signoff/core.toml`
catches the planted layout fault by LVS. The architecture's design budgets that are still missed (the time constant
of vc at ss, the trim step, the trim range's spare codes at ff, the edge charge at one crossing, R9 under mismatch,
the supply-ripple budget and the line-regulation target) are listed with their figures in signoff/pending; no row of
the specification depends on them.

## Verilog-A model

`model/recava.va` is a behavioural model of the whole IP with the ports of `recava` (vdd vss vref mode
trim0..trim4). It is continuous-time only (no cross, timer, transition, idtmod or absdelay) and compiles with
OpenVAF; `make` writes build/recava.osdi. It reads like its equation:

    vref    = vc + v_os(mode, T)
    vc      = V0 + a1·(T − T0) + a2·(T − T0)² + (m0 + m1·(T − T0))·(kT/q)·ln(N(code)/N_ref) + λ·(vdd − 1.8 V)
    N(code) = 20 + code,  N_ref = 36 (code 10000),  T0 = 27 °C
    v_os    = vos_s + dvos_s·(T − T0) in slow mode,  vos_f + dvos_f·(T − T0) in fast mode

The code and the mode are read from the pins' levels (smooth steps at half the supply). The output sits behind the
buffer's closed-loop output resistance (rout_s, rout_f) and follows its target with the buffer's closed-loop time
constant (tau_s, tau_f), so a transient bench sees the right settling to first order; ringing, kicks and mode-edge
excursions are not modelled, nor is the supply current. The code law's slope factor m moves with temperature
(m1) because M3, the diode beside M2, takes a share of the current that moves with temperature (design notes, item
31).

Bench `model` (recava/bench_model.py) fits every parameter at each corner from block runs at that corner: the core
(extracted) alone at codes 0, 6, 16, 24, 31, at 0, 20, 40, 60, 70 °C and at 1.62, 1.8, 1.98 V gives V0, a1, a2,
m0, m1 and λ; the buffer with its bias and the fast loop, its input driven at the core's level, gives v_os and its
drift in each mode (design review R6), and at 27 °C rout (a DC load step) and tau (the closed-loop −3 dB frequency
with 2 pF). It then compares the compiled model with the whole IP at codes 3, 10, 19, 27 and 5 to 65 °C in 10 °C
steps, none of them fitted, in both modes: err_mv is 0.303 / 0.436 / 0.359 mV at tt / ss / ff (row model, ≤ 3 mV).
The fitted parameters, from the run of `make model-records` (the same err_mv as `signoff run`):

| parameter | what | tt | ss | ff |
|---|---|---|---|---|
| v0 (mV) | vc at 27 °C, code 10000, 1.8 V | 266.4 | 261.5 | 272.6 |
| a1 (µV/K) | slope at code 10000 | +19.6 | −19.9 | +75.9 |
| a2 (µV/K²) | curvature | −0.010 | −0.310 | +0.225 |
| m0, m1 (1/K) | code-law factor and its drift | 1.348, 0.00262 | 1.294, 0.00186 | 1.424, 0.00337 |
| λ (mV/V) | supply term | 9.63 | 9.18 | 10.24 |
| vos_s, dvos_s (mV, µV/K) | buffer offset, slow mode | 0.417, 1.15 | 0.479, 1.23 | 0.320, 1.00 |
| vos_f, dvos_f (mV, µV/K) | buffer offset, fast mode | 0.437, 0.50 | 0.474, 0.76 | 0.362, 0.16 |
| rout_s, rout_f (Ω) | closed-loop output resistance | 41.9 k, 526 | 103 k, 666 | 15.6 k, 365 |
| tau_s, tau_f (µs) | closed-loop time constant, 2 pF | 23.6, 0.298 | 59.1, 0.403 | 9.50, 0.212 |

Every corner's card is in its run folder (model_fit.json, and the last line that the bench prints). To simulate with
the model in ngspice:

```
* the card of bench model's run at the corner of interest (here tt)
.model recava_fit recava t0=27 n0=20 w=1 nref=36 v0=0.2663895984 a1=1.964135187e-05 a2=-9.775116262e-09
+ m0=1.348318699 m1=0.002618649225 lambda=0.009634222222 vos_s=0.0004167432927 dvos_s=1.150609756e-06
+ vos_f=0.0004374664634 dvos_f=5.030487805e-07 rout_s=41934.2 rout_f=526.4 tau_s=2.364116794e-05
+ tau_f=2.976689274e-07
Ndut vdd 0 vref mode trim0 trim1 trim2 trim3 trim4 recava_fit
.control
pre_osdi build/recava.osdi
op
.endc
```

Where the model stands in for the transistors: records too long for CI (the trim law above, docs/model-records.md)
and system simulations of the chip. Its trimmed tempco is not a figure of the part: the bow left after trim (about
0.5 mV) is of the size of the model's error, so the model reads 6 / 21 / 13 ppm/°C where the transistors read 27 /
31 / 18 (docs/model-records.md).

## Noise

No noise figure is given: the specification has no noise row and no noise run was made.
