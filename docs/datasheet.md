# Recava datasheet (draft)

Nanowatt, trimmed, buffered voltage reference for SKY130, about 0.26 V, with a slow mode for sleep and a fast mode
that holds the output while a SAR converter samples it.

**Status: draft.** The specification table and the Verilog-A model are not filled in yet (sections at the end).

## Where the figures come from

Every figure below names its run. Unless it says otherwise it comes from `make datasheet-runs`, run on 2026-12-25 at
commit 2c92509 (the committed circuit), which calls `signoff sim signoff/recava.toml` once a bench, one bench at a
time; each bench's run folders are under `build/signoff/recava.sim.BENCH/spec/BENCH/` and its printed figures are
kept in `build/datasheet_runs_BENCH.txt`. Each `signoff sim` of it exited 0 but the supply bench's, which exits 1
because it judges iq_slow (≤ 25 nA, specified at tt and 27 °C) at 35 and 70 °C as well (see Supply current). The
plots are drawn from those folders by `make datasheet-plots` (docs/datasheet_plots.py, whose docstring lists each
plot's bench, corners and run folders). Figures quoted from README.md come from its
`signoff run signoff/recava.toml`.

Each figure is marked with its view:

- **extracted**: `recava_core` extracted by Magic (C only) from layout/core.tcl, with its wells' junctions
  (`recava_wells`) beside it, and the bias, OTA and buffer as transistor-level schematics. This is how
  signoff/recava.toml simulates every bench. signoff's printed rows say "on the schematic" (its label: three of the
  five cells have no layout); each run folder's `cells.spice` begins "recava_core, extracted by Magic", which
  docs/datasheet_plots.py checks for every run it plots.
- **schematic**: the schematic core (a run with `--schematic` has every cell as its schematic). The one schematic
  figure here is the typical reference value inside out27, which the trim bench always simulates on the schematic
  core.
- **model**: the Verilog-A model (not built yet).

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

From the specification (../shared/specification.md):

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

README.md, from its `signoff run`: a trim step of about 22 ppm/°C a code at tt (extracted). The trim law, the slope
against every code, will come from the Verilog-A model (`python3 docs/datasheet_plots.py trim_law`, which reads
build/model/trim_law.csv; not drawn yet).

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

At tt and 27 °C, README.md's `signoff run` gives 11.9 nA slow (row iq_slow, ≤ 25 nA) and 1.35 µA fast (row iq_fast,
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

The core `recava_core` is drawn in Magic (layout/core.tcl): 184 × 58 µm (10 742 µm²), clean in DRC and LVS (README.md,
from `signoff run signoff/core.toml`). The leakage units sit in p-well islands in one deep n-well, common-centroid at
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
| core_layout.png | the drawn core | layout/core.tcl | layout |

## Specification table

To come: every row of the specification with its limit, figure, corner, met or not, view and run.

## Verilog-A model

To come: how to simulate Recava with its Verilog-A model (OpenVAF), and the model's agreement with the transistors.
