# Recava datasheet

Nanowatt, trimmed, buffered voltage reference for SKY130, about 0.26 V, with a slow mode for sleep and a fast mode
that holds the output while a SAR converter samples it.

## Where the figures come from

Every figure below names its run. Five sets of runs made them, all on 2026-12-25 on the committed circuit with
the native cascode, the bias cascode with CPB, 22 fixed units, the mode rise's repair, the start-up lift's level
clamp, the off trim groups' park level and the model with its supply step, current limit, error integrator and
clamps (docs/design-notes.md, items 38 to 41, 43, 44 and 47 to 49):

- **`signoff run signoff/recava.toml`**, the run that `make test` and CI make: every row of the specification at
  tt, ss and ff, with verdict SIGNOFF PASS (table in build/signoff/recava/spec/table.md and report.json); `.ci/run`
  on a clean clone gave the same figures in report.json. The
  specification table below comes from it.
- **`make datasheet-runs`**, which calls `signoff sim signoff/recava.toml` once a bench, one bench at a time; each
  bench's run folders are under `build/signoff/recava.sim.BENCH/spec/BENCH/` and its printed figures are kept in
  `build/datasheet_runs_BENCH.txt`. Each `signoff sim` of it exited 0 but the supply bench's, which exits 1 because
  it judges iq_slow (≤ 25 nA, specified at tt and 27 °C) at 35 and 70 °C as well (see Supply current). Every
  figure it shares with `signoff run` is the same.
- **`make load`**: vref's DC load range (bench load at tt, ss and ff, 0 and 70 °C, both modes) and the kick and
  buffer_loop re-runs at ss at that load; printed figures in build/load.txt.
- **`make codestep`**: trim writes in slow mode at ss (0 °C), tt and ff (27 °C) (see Production trim).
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
units (N = 22 + code) and so the slope against temperature, which production trims from readings at 0 and 70 °C; a
native cascode holds the units' drains about 0.2 V above the core's output, so the supply reaches it only faintly. A
PMOS-input two-stage Miller buffer in unity gain drives the output. The `mode` pin selects a slow mode of nanoamps
for sleep, or a fast mode of about 1.1 to 1.9 µA that holds the output within 0.5 mV while a SAR converter's 200 fF
sampling capacitor is connected to it. The IP holds no logic: trim and mode are level pins that drive gates only.

## Pins

Subcircuit `recava` (spice/recava.spice): `vdd vss vref mode trim0 trim1 trim2 trim3 trim4`.

| pin | direction | level | function |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | supply |
| vss | ground | 0 V | ground |
| vref | output | about 0.26 V: 255.0 to 261.6 mV at 27 °C trimmed (tt, ss, ff; trim run, extracted) | the reference, from the buffer; load 2 pF plus a 200 fF sampling capacitor; DC load at most 0.30 nA drawn or 1.66 nA pushed in slow mode, 487 nA drawn or 997 nA pushed in fast mode, over tt, ss, ff and 0 to 70 °C (see DC load range) |
| mode | input | CMOS level, 0 or vdd, switched with an edge of a few nanoseconds (the mode-edge figures are for 2 ns) | 1 = fast, 0 = slow; drives gates only (a switch in the bias, one in the buffer) |
| trim0..trim4 | input | static CMOS levels, 0 or vdd | trim code, trim0 the LSB; a 1 connects its group of 2^k leakage units (N = 22 + code); each drives a switch's gate and the group's own inverter |

The trim pins come from the always-on domain as static levels, and mode with the edge the table gives; in every
bench they rise with the supply and are driven through 1 kΩ. The core's output `vc` never leaves the IP.

Inside the IP (spice/recava.spice), for an integrator who reads the netlist:

| cell | ports |
|---|---|
| `recava_core` | vdd vss vc trim0..trim4 d x s0 s1 s2 s3 s4 |
| `recava_wells` | vdd vss d x vc s0 s1 s2 s3 s4 |
| `recava_bias` | vdd vss mode g vr pb pt |
| `recava_ota` | vdd vss inp inn out pt mode |
| `recava_buf` | vdd vss inp inn out pb mode |

`x` is the core's cascode node (every leakage unit's drain and the deep n-well); `d` the shield's node; s0..s4
the trim groups' wells. They reach `recava_wells`, which carries the drawn wells' junctions beside the core, and
nothing outside the IP. The off trim groups sit on the core's internal node park, near vc's level, so that a trim
write moves little charge onto vc (see Production trim).

## Operating conditions

From the Recava specification ("The product"):

| condition | value |
|---|---|
| supply vdd | 1.62 to 1.98 V |
| temperature | 0 to 70 °C |
| load on vref | 2 pF, plus in fast mode a 200 fF sampling capacitor that is reset to ground and connected for 5 µs of every 10 µs |
| supply ramp at power-up | 10 µs (the rows), also 1 ms; a dip to 0 V for 100 µs with a 10 µs return (Start-up below) |

## Reference output and trim

Trim run (`signoff sim signoff/recava.toml trim --corner tt,ss,ff`, build/signoff/recava.sim.trim), slow mode, DC
operating points; each corner trimmed by the production procedure at its own supply, then swept 0 to 70 °C in 5 °C
steps (box method, normalised to the 27 °C value). View: extracted.

| figure | tt | ss | ff |
|---|---|---|---|
| picked code | 14 | 24 | 6 |
| slope at the picked code (µV/°C) | −2.07 | +0.6 | +0.1 |
| tempco, box, 0 to 70 °C (ppm/°C) | 30.3 | 31.6 | 20.0 |
| vref at 27 °C (mV) | 258.02 | 261.49 | 254.71 |
| vref at 27 °C against the typical value (%) | +1.52 | +2.89 | +0.22 |
| line regulation, 1.62 to 1.98 V (%/V) | 0.158 | 0.160 | 0.184 |
| trim bit weights, bit 0 to bit 4 (LSB; one unit per LSB reads 1 2 4 8 16) | 0.94 2.06 4.00 8.01 15.99 | 0.95 2.10 3.99 8.00 15.98 | 0.94 2.03 4.00 8.01 16.01 |

The typical value against which out27 is read is 254.15 mV at code 14: the tt corner at 1.8 V and 27 °C, trimmed
the same way, **schematic** core (the same trim run). Every unit's drawn stress (sa, sb) is in the schematic;
Magic's extraction writes none, and a run that applies it to the extracted units (`signoff sim
signoff/recava.toml trim --at stress=1 --corner tt,ss,ff`) picks codes 16 / 25 / 7 with tempco 23.9 / 36.9 /
24.4 ppm/°C and vref at 27 °C 255.98 / 258.38 / 252.01 mV: a part trims one or two codes higher than the table.

![trimmed vref against temperature, tt ss ff](ds_tempco.png)

*ds_tempco.png: vref at each corner's picked code, 0 to 70 °C; trim run (build/signoff/recava.sim.trim/spec/trim/{tt,ss,ff}/corner_trimmed.log), extracted.*

The trim law, the slope against every code, is a record too long for CI, so it comes from the Verilog-A model fitted
at each corner (`make model-records`, docs/model-records.md): the slope moves by 5.29 / 4.58 / 6.08 µV/°C a code at
tt / ss / ff (about 20 ppm/°C a code at tt), from −94.2 to +69.8 µV/°C over the 32 codes at tt. On the model, the
production procedure picks codes 14 / 24 / 6 at tt / ss / ff, as the transistors do (trim run above).
View: model.

![trim law from the model, tt ss ff](ds_trim_law.png)

*ds_trim_law.png: the slope of vref from 0 to 70 °C (least-squares line over 5 °C steps) at each of the 32 codes,
slow mode, each corner's supply; the compiled model with the card of bench model's run at that corner
(build/model/trim_law_{tt,ss,ff}.csv, `make model-records`), model.*

### Mismatch

Trim-mismatch run (`signoff sim signoff/recava.toml trim_mc --corner ss --samples 40`,
build/signoff/recava.sim.trim_mc), 40 fixed-seed mismatch draws at ss (1.62 V, 0 °C), each trimmed by the production
procedure; dev_pct is the 27 °C output against the trimmed nominal at ss (code 24, 261.49 mV, same run). View:
extracted (the specification judges this row on the schematic; the extraction holds the same devices).

| figure | result |
|---|---|
| draws within 250 ppm/°C and ±5 % | 40 of 40 |
| picked code | 22 to 27 (σ 0.94): 1 at 22, 14 at 23, 16 at 24, 8 at 25, 1 at 27 |
| tempco after trim (ppm/°C) | 26.6 to 40.0 (σ 2.98) |
| dev_pct (%) | −1.29 to +2.52 (σ 0.80) |

![mismatch histograms, ss, 40 draws](ds_mismatch.png)

*ds_mismatch.png: picked code, tempco after trim and dev_pct of the 40 draws, with the row's 250 ppm/°C and ±5 %;
trim_mc run at ss (build/signoff/recava.sim.trim_mc/spec/trim_mc/ss_sample_1..40/command.log), extracted.*

## Modes and their timing

`mode` = 0 is slow (nanoamps, for sleep); `mode` = 1 is fast: the bias forces the core voltage across a resistor
through an OTA and an NMOS follower, and the buffer's bias rises with it. Both modes give the
same output: in the system run the fast-mode level at 200 µs after the rise and every reading under sampling stay
within 0.021 / 0.035 / 0.006 % (tt / ss / ff) of the slow-mode level before the rise (hold_pct).

System run (`signoff sim signoff/recava.toml system --corner tt,ss,ff`, build/signoff/recava.sim.system): supply
ramp, slow mode until settled, mode rises at 30 ms, six 200 fF kicks from 200 µs after the rise, mode falls 270 µs
after the rise; code 10000; 2 pF load. View: extracted.

| figure | row limit | tt | ss | ff |
|---|---|---|---|---|
| wake: from the rise until vref holds within 0.5 mV of its level 200 µs after the rise (µs) | ≤ 20 | 6.3 | 8.8 | 4.3 |
| mode_rise: worst deviation from the settled fast level in the 20 µs after the rise (%) | ≤ 5 | 3.54 | 3.79 | 3.79 |
| mode_fall: worst deviation from the slow level from the fall to 2 ms after it (%) | ≤ 1 | 0.74 | 0.52 | 0.88 |
| hold_pct: worst deviation at the checkpoints from the slow level (%) | ≤ 1 | 0.021 | 0.035 | 0.006 |

The system deck steps at 20 ns or less for 30 µs after each edge (design review D1). At the crossing slow and cold
with R and C low, mode_rise reads 5.27 % (`make crossings`; signoff/pending, crossing_mode_rise).

A converter that samples vref waits the wake time after it raises `mode`; the kick figures below were taken from
200 µs after the rise. The rest of the chip may use vref through both edges within the mode_rise and mode_fall
deviations for an edge of a few nanoseconds, as the system run's (2 ns through 1 kΩ). A slower edge deepens the
fall's deviation: with a 10 µs edge it was seen to exceed mode_fall's 1 % (failing).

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
| kick err_mv (mV) | ≤ 0.5 | 0.058 | 0.003 | 0.0006 |
| fast-mode operating point of vref, code 10000 (mV) | | 259.94 | 255.31 | 268.89 |

A sustained burst (300 kicks, 3 ms at 100 kS/s, ss; `make burst`, design review D2, extracted): the error 5 µs
after each connect is +0.023 mV at the first kick and +0.007 mV at the last; the kicks themselves move vref by
−0.007 mV over the 300 (the rest is the mode edge's tail, read in the same deck with the gate never closed).

![kick response, fast mode, tt ss ff](ds_kick.png)

*ds_kick.png: vref minus its fast-mode operating point over the six kicks, whole and zoomed on the readings; kick run
(build/signoff/recava.sim.kick/spec/kick/{tt,ss,ff}/kick.txt), extracted.*

## Start-up

Start-up runs, slow and fast mode, 0 °C (the rows' temperature, at every corner), 2 pF load, mode held at 0 or
rising with the supply, the trim pins at 0 or rising with the supply: `signoff sim signoff/recava.toml startup
--corner tt,ss,ff --at trim=0,1 --at ramp=10u,1m -j 2 --out build/signoff/g1_startup` (core extracted, with the
off trim groups' park level; 36 runs, each row under its own conditions). t_ms is the time after the ramp's end after which
vref and the supply current both stay within 1 % of their final values (the last 10 % of a 40 ms record); in fast
mode it counts only if the fast loop regulates. dip_ms (row brownout, design review G2) is vref's time to 1 % of
its final value after the supply's return, in a 70 ms record where the part settles from the ramp, the supply falls
to 0 V in 10 µs at 30 ms, stays there 100 µs and returns in 10 µs (steps of 20 ns or less for 40 µs from the start
of the fall and of the return); the part must be within 1 % before the dip. "Lift lets go" is vc, in % of its
final value, at the first point after the lift's gate por has peaked where por has fallen to vc (MPU then carries
nothing): negative on a ramp, the lift stops short of vc's final value.

| case | code | tt (ms) | ss (ms) | ff (ms) | lift lets go (% of final vc), tt / ss / ff |
|---|---|---|---|---|---|
| 10 µs ramp, slow (row startup_slow, ≤ 20 ms) | 00000 | 5.69 | 14.35 | 2.43 | −21.8 / −23.4 / −20.8 |
| 10 µs ramp, slow | 11111 | 5.10 | 12.20 | 2.15 | −11.4 / −14.4 / −13.2 |
| 10 µs ramp, fast (row startup_fast, ≤ 20 ms) | 00000 | 5.52 | 13.84 | 2.39 | −22.4 / −23.8 / −21.5 |
| 10 µs ramp, fast | 11111 | 4.85 | 11.58 | 2.06 | −14.3 / −14.7 / −14.2 |
| 1 ms ramp, slow | 00000 | 5.22 | **15.34** | 1.91 | −26.8 / −23.1 / −39.7 |
| 1 ms ramp, slow | 11111 | 4.86 | 11.96 | 1.94 | −29.1 / −19.0 / −40.9 |
| 1 ms ramp, fast | 00000 | 5.06 | 14.77 | 1.17 | −26.5 / −23.2 / −39.8 |
| 1 ms ramp, fast | 11111 | 4.62 | 11.35 | 1.85 | −28.6 / −18.9 / −39.2 |
| dip, after a 10 µs ramp, slow (row brownout, ≤ 5 ms) | 00000 | 0.62 | 0.95 | 0.33 | +0.6 / +0.3 / +0.9 |
| dip, after a 10 µs ramp, slow | 11111 | 0.68 | 1.36 | 0.32 | +0.6 / +0.3 / +1.3 |
| dip, after a 1 ms ramp, slow | 00000 | 0.65 | 0.95 | 0.33 | +0.5 / +0.2 / +0.9 |
| dip, after a 1 ms ramp, slow | 11111 | 0.68 | 1.38 | 0.32 | +0.6 / +0.3 / +1.3 |

Run folders: build/signoff/g1_startup/spec/startup/{tt,ss,ff}_fast_{0,1}_ramp_{10u,1m}_temp_0_trim_{0.0,1.0} and
{tt,ss,ff}_dip_1_fast_0_ramp_{10u,1m}_temp_0_trim_{0.0,1.0}; lift_pct is recava.post's reading of those runs'
records. The slowest start is ss at code 00000 after the 1 ms ramp, 15.34 ms: over the project's 15 ms target
(signoff/pending, budget_startup), within the row's 20 ms. The off trim groups' park level (design notes, item 48)
slowed the start at code 00000 (10.3 ms at ss after the 10 µs ramp before it, 14.35 ms now); code 11111, with no
group parked, starts as before. The slowest return is ss at code 11111 (1.38 ms).

On the ramp a start-up lift inside the core (CPOR, MPU, MK) pulls the core's output up, no further than its level
clamp (MPR over M2R) lets its gate rise: it lets go 11 to 41 % below vc's final value, and vc then rises to it on
the core's own current, so vref approaches its final value from below at code 00000. At code 11111 vc passes its
final value after the lift has let go (por at vss), by up to 7.8 % at ss 2 ms after a 10 µs ramp and 11.6 % at ff
after a 1 ms ramp: the core's own overshoot, not the lift's (design notes, item 49; read on the records before the
park level, where code 11111 parks no group). On a supply return the lift
lets go within 1.3 % of vc's level (it had carried vc 46 % above it before the clamp), and vref is back within 1 %
in 0.32 to 1.38 ms. ss at 0 °C is the slowest (the core's current is least there).

The plots below are the rows' own runs (`signoff sim signoff/recava.toml startup --corner tt,ss,ff`,
build/signoff/recava.sim.startup: code 00000, 10 µs ramp, and the dip; the same figures as the table's runs).

![start-up, vref](ds_startup.png)

*ds_startup.png: vref against time after the ramp, in % of its final value, with the 1 % band and each t_ms;
start-up run (build/signoff/recava.sim.startup/spec/startup/{tt,ss,ff}_fast_{0,1}_temp_0/startup.txt), extracted.*

![start-up, supply current](ds_startup_idd.png)

*ds_startup_idd.png: supply current during the same start-ups; start-up run, extracted.*

![brown-out](ds_brownout.png)

*ds_brownout.png: the dip case (row brownout) at tt, ss, ff, code 00000, slow mode: vref against time after the
supply's return with the 1 % band and each dip_ms; vc and the lift's gate por around the return; start-up run
(build/signoff/recava.sim.startup/spec/startup/{tt,ss,ff}_dip_1_fast_0_temp_0/startup.txt), extracted.*

## Supply current

Supply run (`signoff sim signoff/recava.toml supply --corner tt,ss,ff --at temp=0,35,70`,
build/signoff/recava.sim.supply): code 11111 (the most current), no sampling, 2 pF load, mean over the last 20 % of
a settled 10 ms transient after a 10 µs ramp; each corner's supply (tt 1.8 V, ss 1.62 V, ff 1.98 V). View:
extracted.

| mode | corner | 0 °C | 35 °C | 70 °C |
|---|---|---|---|---|
| slow (nA) | tt | 1.45 | 15.5 | 104 |
| | ss | 0.66 | 7.62 | 55.2 |
| | ff | 3.21 | 31.4 | 195 |
| fast (µA) | tt | 1.302 | 1.328 | 1.430 |
| | ss | 1.128 | 1.120 | 1.172 |
| | ff | 1.567 | 1.621 | 1.815 |

At tt and 27 °C, `signoff run` gives 9.45 nA slow (row iq_slow, ≤ 25 nA) and 1.32 µA fast (row iq_fast,
≤ 2.5 µA), extracted. The specification bounds the supply current at tt and 27 °C only. The slow-mode current
follows the leakage that biases the core: it rises about tenfold from 0 to 35 °C and six- to sevenfold from 35
to 70 °C, and lies above 25 nA at tt and 70 °C (104 nA), at ss and 70 °C (55.2 nA) and at ff from 35 °C (31.4 nA;
195 nA at 70 °C). An integrator budgeting the sleep current over 0 to 70 °C reads this table, not the 27 °C row.

![supply current against temperature, both modes](ds_supply.png)

*ds_supply.png: supply current at 0, 35 and 70 °C, slow mode (log scale) and fast mode, tt ss ff; supply run
(build/signoff/recava.sim.supply/spec/supply/{tt,ss,ff}_fast_{0,1}_temp_{0.0,35.0,70.0}/post.log), extracted.*

## Supply rejection and supply steps

Supply rejection in slow mode, code 10000, 2 pF, 1 V of AC on the supply (`signoff sim signoff/recava.toml psrr
--corner tt,ss,ff`, `make datasheet-runs`; view: extracted). The stretch row psrr_1k reads 1 kHz; the bench also
sweeps 10 Hz to 100 kHz and prints the band's worst (design review G3):

| corner | 1 kHz (row psrr_1k) | worst from 10 Hz to 100 kHz | where |
|---|---|---|---|
| tt | 35.1 dB | 34.7 dB | 631 Hz |
| ss | 54.8 dB | 36.1 dB | 40 Hz |
| ff | 47.3 dB | 33.4 dB | 10 kHz |

![supply rejection](ds_psrr.png)

At ss the 1 kHz figure sits in a notch: vc's own path from the supply and the buffer's supply error cancel near
1 kHz, so the rejection peaks there (54.8 dB) and is at its worst at the band's low end. At ff the worst is the
buffer's own supply error at kilohertz and above. Between the corners the band's worst is 33.4 to 36.1 dB (31.6 to
33.2 dB before the off trim groups were parked near vc's level, design notes, item 48; read from the two runs, not
traced: the off groups' switches no longer span x, which carries the supply's ripple through MC, and vc): an integrator who needs more filters the supply at the
IP.

A supply step of 0.18 V in 1 µs inside the range (up from 1.62 and 1.8 V, down from 1.98 V) and back 20 ms later,
code 10000, 2 pF (`signoff sim signoff/recava.toml supplystep --corner tt,ss,ff --at fast=0,1`, `make
datasheet-runs`; view: extracted): vref's worst excursion from its level before each edge, and the time after the
edge from which it stays within 0.1 % of its new level.

| mode | corner | step: excursion, to 0.1 % | back: excursion, to 0.1 % |
|---|---|---|---|
| slow | tt | +3.8 mV, 1.64 ms | -2.7 mV, 1.60 ms |
| slow | ss | +5.1 mV, 15.6 ms | -2.4 mV, 12.0 ms |
| slow | ff | -3.0 mV, 0.092 ms | +3.5 mV, 0.074 ms |
| fast | tt | +3.6 mV, 1.61 ms | -3.1 mV, 1.56 ms |
| fast | ss | +5.1 mV, 15.3 ms | -2.9 mV, 11.4 ms |
| fast | ff | -3.4 mV, 0.090 ms | +3.6 mV, 0.072 ms |

![supply step](ds_supplystep.png)

In slow mode the step reaches the core's node vc through the same capacitances as the ripple, and vc settles with
its own time constant, milliseconds at ss and 0 °C; the fast mode's buffer follows vc, so it settles no faster.

## DC load range

Load run (`make load`: `signoff sim signoff/recava.toml load --corner tt,ss,ff --at temp=0,70 --at fast=0,1`, build/load.txt),
whole IP, code 10000, 2 pF: a DC current drawn from vref (source) or pushed into it (sink), ramped from 1 pA to 100 µA
at 0.05 decade a second and checked against a ramp at twice the speed; the figure is the largest current at which
vref moves 0.5 mV from its unloaded level, rout the small-signal output resistance at zero load. View: extracted.

| mode | corner | 0 °C: source / sink (nA), rout | 70 °C: source / sink (nA), rout |
|---|---|---|---|
| slow | tt | 0.853 / 4.28, 287 kΩ | 50.5 / 138, 6.17 kΩ |
| slow | ss | 0.370 / 1.66, 690 kΩ | 25.9 / 66.9, 12.3 kΩ |
| slow | ff | 2.02 / 13.9, 107 kΩ | 104 / 338, 2.77 kΩ |
| fast | tt | 617 / 1453, 526 Ω | 618 / 1299, 554 Ω |
| fast | ss | 516 / 1199, 635 Ω | 487 / 996, 715 Ω |
| fast | ff | 793 / 2023, 391 Ω | 860 / 1976, 378 Ω |

In slow mode the limit follows the leakage floor that biases the buffer, tenfold and more from 0 to 70 °C. At ss at
each temperature's limit (the same `make load`): the kick stays within 0.14 mV, and the buffer's phase margin holds
(52.6 to 97.0° slow, 53.7 to 88.0° fast) but for the slow-mode source limit at 0 °C, where it is **41.2°**, below the
45° that row buffer_pm_slow asks unloaded; it is 56.7° at 0.30 nA drawn (`signoff sim signoff/recava.toml
buffer_loop --corner ss --at temp=0 --at fast=0 --at iload=3e-10`). The pin table therefore gives 0.30 nA as the
slow-mode source limit (signoff/pending, load_pm_slow_source). The cause is the output stage's nulling resistor:
the drawn current leaves the output NMOS MN3 with less current than the level-shift diode MLS, whose 1/gm sits in
series with the Miller capacitor, and the zero it makes crosses into the right half-plane; four attempts to move it
(design notes, item 46) either spent 18 % more slow-mode current or upset the mode edges, and none is in the part. The model limits its output current as these runs do
(see Verilog-A model).

## Production trim

The trim code sets the slope of vref against temperature. Production reads vref in slow mode at 0 °C and at 70 °C
for each of the 32 codes, at the part's supply, and burns the code whose two readings lie closest together:

    slope(code) = (V(code, 70 °C) − V(code, 0 °C)) / 70 °C        code = argmin |slope(code)|

Of two codes with equally small slopes, the lower is taken (it draws less current). The procedure is
`recava.trim.pick_code` (recava/trim.py, Python with numpy and scipy):

```python
from recava import trim

# volts, and seconds from the write of that code to the reading, all 32 codes
readings = {code: ((v_0c, t_0c), (v_70c, t_70c)) for code, v_0c, t_0c, v_70c, t_70c in tester_readings}
result = trim.pick_code(readings)
result.code              # the code to burn
result.slope_uv_per_c    # signed slope at that code, uV/C
result.ideal_code        # where the interpolated slope crosses zero (nan if it never does)
result.bracketed         # the slope changes sign inside the trim range
trim.code_bits(result.code)   # [trim0, trim1, trim2, trim3, trim4]
```

It never falls back to a default code: a missing code, a code outside 0..31, a reading that is not a pair of finite
numbers, a reading taken sooner than `trim.WRITE_WAIT_S` after its code's write, a reading outside 0.05 to 0.9 V, or an empty set raises `trim.TrimError` with the reason. The trim bench
(recava/bench_trim.py) runs this same procedure on simulated DC readings of the whole IP (slow mode, pins driven
through 1 kΩ), which is how every trimmed figure above was made; an operating point is a reading after an unbounded
wait (`trim.dc_readings`).

**Wait per write.** After a code is written, vref moves to the new code's level with the core's time constant,
longest at ss and 0 °C. Bench codestep writes a code while the IP runs in slow mode (code step of one LSB that
swaps every group, 01111 ↔ 10000, and the full range, 00000 ↔ 11111; pins through 1 kΩ, 2 ns edges; 2 pF on
vref) and reads vref's excursion beyond the two codes' levels and its time to stay within 0.1 % and 0.02 % of the
new level, the level the record comes to rest at in its window's last 5 ms (`make codestep`, extracted core):

| write | ss, 0 °C: excursion / to 0.1 % / to 0.02 % | tt, 27 °C | ff, 27 °C |
|---|---|---|---|
| 01111 → 10000 | −0.00 % / 7.9 ms / 14.5 ms | −0.53 % / 1.01 / 1.40 ms | −0.69 % / 0.51 / 0.72 ms |
| 10000 → 01111 | −0.08 % / 0.43 ms / 5.0 ms | −0.71 % / 0.93 / 1.41 ms | −0.76 % / 0.45 / 0.67 ms |
| 00000 → 11111 | +0.46 % / 17.6 ms / 23.0 ms | +0.24 % / 1.27 / 1.73 ms | +0.13 % / 0.53 / 0.79 ms |
| 11111 → 00000 * | −0.07 % / 21.6 ms / 43.1 ms | −0.06 % / 1.76 / 3.64 ms | −0.03 % / 0.91 / 1.60 ms |

\* Read against the record's own level 60 ms after the write (its mean over the last 5 ms), with 11111 held
for 60 ms before the write.

The procedure waits `trim.WRITE_WAIT_S` = 45 ms after each write before it reads, and refuses a reading whose
time is shorter. The wait covers the one-LSB writes (at most 14.5 ms at ss, 0 °C), and so a pass that starts from a
settled code 00000 and writes the codes in ascending order. The write 11111 → 00000 at ss, 0 °C, from a settled
11111, fails to settle within 0.02 % in 45 ms. A whole trim pass at 0 °C (32 writes, each read once) takes at
least 32 × 45 ms = 1.44 s of writes and waits (`trim.PASS_COLD_S`), plus the tester's own reading time. The off
trim groups park on the core's own node near vc's level, so a write moves little charge onto vc: before that
repair a one-LSB write at ss, 0 °C threw vref 14.9 % high and took 26.4 ms to settle within 0.02 % (design review
G1; design notes, item 48). The project's target for a one-LSB write at ss, 0 °C, within 0.02 % in 10 ms, is not
met (14.5 ms; signoff/pending, codestep_write).

## Layout

The core `recava_core` is drawn in Magic (layout/core.tcl): 204 × 64 µm (13 055 µm²), clean in DRC and LVS
(`signoff run signoff/core.toml`, SIGNOFF PASS, the run that CI makes). The leakage units sit in p-well islands in
one deep n-well on the cascode's node x, common-centroid at island level; every unit stands in one island outline
with a dummy finger at each diffusion end, and one all-vss island closes each row. Below the switches a row of seven
of M2's 15/5 units holds the start-up lift's clamp (four, right) and the off trim groups' park level (three, left;
design notes, items 48 and 49). The bias, OTA and buffer are not drawn yet, so the whole IP's area is not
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
| ds_brownout.png | the dip (row brownout) at 0 °C, slow mode, tt ss ff | startup | extracted |
| ds_supply.png | supply current at 0, 35, 70 °C, both modes, tt ss ff | supply | extracted |
| ds_psrr.png | supply rejection from 10 Hz to 100 kHz, slow mode, tt ss ff | psrr | extracted |
| ds_supplystep.png | a 0.18 V supply step and back, both modes, tt ss ff | supplystep | extracted |
| ds_trim_law.png | the trim law: slope against code, tt ss ff | model-records | model |
| core_layout.png | the drawn core | layout/core.tcl | layout |

## Specification table

Every row of the Recava specification ("Rows"), with the project's own rows after it, from `signoff run
signoff/recava.toml` (see "Where the figures come from"). A row holds at every corner unless it names fewer. View:
extracted (the core extracted, the other blocks as schematics) for every figure, but the model row, which compares
the model with the transistors (core extracted). out27 is read against the typical value on the schematic core.

| row | limit | tt | ss | ff | worst | status | view |
|---|---|---|---|---|---|---|---|
| tempco: after trim, 0 to 70 °C, box, slow mode | ≤ 150 ppm/°C | 30.3 | 31.6 | 20.0 | 31.6 (ss) | met | extracted |
| out27: 27 °C output after trim against the typical value | within ±10 % | +1.52 | +2.89 | +0.22 | +2.89 (ss) | met | extracted (reference: schematic) |
| line_reg: 1.62 to 1.98 V, slow mode | ≤ 8 %/V | 0.158 | 0.160 | 0.184 | 0.184 (ff) | met | extracted |
| mismatch: share of 40 draws at ss trimming to ≤ 250 ppm/°C and within 5 % | ≥ 0.95 | | 1.0 (40 of 40) | | 1.0 | met | extracted |
| iq_slow: supply current, slow mode, 27 °C | ≤ 25 nA | 9.45 nA | | | 9.45 (tt) | met | extracted |
| iq_fast: supply current, fast mode, 27 °C | ≤ 2.5 µA | 1.32 µA | | | 1.32 (tt) | met | extracted |
| kick: error 5 µs after each 200 fF kick | ≤ 0.5 mV | 0.058 | 0.003 | 0.0006 | 0.058 (tt) | met | extracted |
| buffer_pm_slow: 2 pF | ≥ 45° | 77.8 | 81.0 | 73.4 | 73.4 (ff) | met | extracted |
| buffer_pm_fast: 2 pF + 200 fF | ≥ 45° | 74.2 | 76.7 | 70.8 | 70.8 (ff) | met | extracted |
| fast_loop_pm: OTA, follower, resistor | ≥ 45° | 90.5 | 90.8 | 90.3 | 90.3 (ff) | met | extracted |
| startup_slow: 10 µs ramp, 0 °C | ≤ 20 ms | 5.69 | 14.35 | 2.43 | 14.35 (ss) | met | extracted |
| startup_fast: 10 µs ramp, 0 °C, loop regulating | ≤ 20 ms | 5.52 | 13.84 | 2.39 | 13.84 (ss) | met | extracted |
| function_typical: whole circuit over mode changes and sampling | ≤ 1 % | 0.021 | | | 0.021 (tt) | met | extracted |
| function: the same at every corner | ≤ 1 % | 0.021 | 0.035 | 0.006 | 0.035 (ss) | met | extracted |
| model: Verilog-A model against the transistors, 0 to 70 °C | ≤ 3 mV | 0.316 | 0.362 | 0.329 | 0.362 (ss) | met | model against extracted |
| line_reg_stretch (stretch, gates nothing) | ≤ 3 %/V | 0.158 | 0.160 | 0.184 | 0.184 (ff) | met | extracted |
| psrr_1k: slow mode, 1 kHz (stretch, gates nothing) | ≥ 40 dB | 35.1 | 54.8 | 47.3 | 35.1 (tt) | missed (three recorded attempts) | extracted |
| mode_fall (project): deviation from the slow level, fall to 2 ms after | ≤ 1 % | 0.74 | 0.52 | 0.88 | 0.88 (ff) | met | extracted |
| mode_rise (project): deviation from the fast level, 20 µs after the rise, resolved | ≤ 5 % | 3.54 | 3.79 | 3.79 | 3.79 (ff) | met | extracted |
| wake (project): until within 0.5 mV of the level 200 µs after the rise | ≤ 20 µs | 6.3 | 8.8 | 4.3 | 8.8 (ss) | met | extracted |
| fast_regulation (project): abs(vr − vc) in % of vc, fast mode (design review R9) | ≤ 2 % | 1.00 | 0.76 | 1.12 | 1.12 (ff) | met | extracted |
| brownout (project): vref to 1 % after a dip to 0 V for 100 µs, 10 µs return, slow mode, 0 °C (design review G2) | ≤ 5 ms | 0.62 | 0.95 | 0.33 | 0.95 (ss) | met (see Start-up for code 11111) | extracted |

Every binding row is met; of the two stretch rows, line regulation is met and supply rejection at 1 kHz is missed at
tt after three recorded attempts (docs/design-notes.md, item 40; it gates nothing). Supply rejection at 1 kHz, slow
mode, at codes 0 / 16 / 31 (`signoff sim signoff/recava.toml psrr --corner tt,ss,ff --at code=0,16,31`, before the
off trim groups' park level of design review G1, not re-run since): 31.8 / 32.6 / 34.4 dB at tt, 49.1 / 48.9 /
53.3 dB at ss, 45.1 / 47.1 / 47.4 dB at ff. The same run's faults check catches
all three planted circuit faults (trim3 and trim4 crossed at the core: model row; the OTA's input labels swapped:
fast_regulation; the Miller capacitor on the mirror's side: buffer_pm_fast), and `signoff run signoff/core.toml`
catches the planted layout fault by LVS. The architecture's design budgets that are still missed (the time constant
of vc at ss, the trim step in ppm/°C, the edge charge at one crossing, R9 under
mismatch, vc's supply ripple and the psrr_1k stretch row) are listed with their figures in signoff/pending; no row
of the specification depends on them.

## Verilog-A model

`model/recava.va` is a behavioural model of the whole IP with the ports of `recava` (vdd vss vref mode
trim0..trim4). It is continuous-time only (no cross, timer, transition, idtmod or absdelay) and compiles with
OpenVAF; `make` writes build/recava.osdi. **It is fitted from 0 to 70 °C**, the specification's range; outside it
the model extrapolates (see "Outside 0 to 70 °C" below). It reads like its equations:

    vt      = s(vdd, mode) · min(vc + v_os(mode, T), vdd)           (a smooth minimum)
    vc      = V0 + a1·(T − T0) + a2·(T − T0)² + (m0 + m1·(T − T0))·(kT/q)·ln(N(code)/N_ref) + λ·(vdd − 1.8 V)
    N(code) = 22 + code,  N_ref = 38 (code 10000),  T0 = 27 °C
    v_os    = vos_s + dvos_s·(T − T0) in slow mode,  vos_f + dvos_f·(T − T0) in fast mode
    s       = (1 + tanh((vdd − vdo)/vdw + atanh 0.98)) / 2           the supply-valid step, per mode
    tau_i·dy/dt = (vt − vref) − k·(y − vt),   tau_i = tau/(1 − m),  k = m/(1 − m),  m = gout·rout
    i       = F(gout·(y − vref)) + gres·(vt − vref)                  the current out of vref
    F(z)    = −isnk + (isrc + isnk) / (1 + (isrc/isnk)·exp(−z/ie)),  ie = isrc·isnk/(isrc + isnk)

The output comes from an error integrator y (the buffer's first stage) that drives an output stage of
transconductance gout through the current limit F, a logistic from the sink limit −isnk to the source limit +isrc
with F(0) = 0 and slope 1 there (design review G4). What each figure is: **rout**, the closed-loop output
resistance at small DC loads (vref = vt − rout·i; a DC load i moves vref by rout·F⁻¹(i), the logistic of the load
run); **isrc, isnk**, the saturation currents (the buffer's current with vref forced 50 mV from its unloaded level);
**tau**, the closed loop's time constant with nothing on vref (vref follows vt as 1/(1 + s·tau)); **gout**, the
output stage's transconductance: with C on vref the loop is 1/(1 + s·(tau + rout·C) + s²·tau·C/gout), and a kick of
charge on vref comes back through those two poles, not at the limit's slew. tau and gout come from the two-pole fit of
the buffer's closed-loop AC response with its 2 pF load (the −3 dB and −90° frequencies; the run measures the load's
capacitance), rout and the limits from a load run. Each of isrc, isnk, rout, tau, gout and iq moves with temperature
as exp(ea/k·(1/T0 − 1/T)) (slow mode's source limit and supply current follow the leakage floor, ea near 0.5 eV). The
current the output sources comes from vdd and the current it sinks goes to vss; the model draws its quiescent
current iq(mode, T) from vdd, fitted at code 11111 (the supply table's code). vref is clamped to vss and to vdd by
diodes (isat = 1 fA, n = 1, stated, not fitted) and keeps a residual conductance gres = 10 pS toward vt, so a DC load
past either limit has an operating point (design review G5). The model gives no output without a supply: at vdd = 0
it reads under 1 nV, and it leaves 1 % and 10 % of its level where the IP does (drop-out at tt 0.86 V slow, 0.84 V
fast, code 10000).
**Not modelled:** start-up and supply loss in time (the IP takes milliseconds to start, see Start-up; the model
follows the supply within tau), the core's own settling after a trim write or a supply step (up to 43 ms after a
write and 15.6 ms after a 0.18 V step at ss and 0 °C, see Production trim and Supply rejection; the model moves
within tau), noise, supply rejection beyond the DC term λ, the mode-edge excursions, and the
supply current's code dependence: the IP draws 0.7 % less in slow mode and 11 % less in fast mode at code 00000 than
at 11111 (9.37 against 9.44 nA, 1.18 against 1.32 µA; tt, 27 °C, bench model's supply-current deck re-run by hand at
codes 0, 16 and 31). The current limits do not fall with the supply. The code law's slope factor m moves with
temperature (m1) because M3, the diode beside M2, takes a share of the current that moves with temperature (design
notes, item 31).

Bench `model` (recava/bench_model.py) fits every parameter at each corner from block runs at that corner: the core
(extracted) alone at codes 0, 6, 16, 24, 31, at 0, 20, 40, 60, 70 °C and at 1.62, 1.8, 1.98 V gives V0, a1, a2,
m0, m1 and λ; the buffer with its bias and the fast loop, its input driven at the core's level, gives v_os and its
drift in each mode (design review R6), tau and gout from AC runs and rout and the current limits from a load run,
vref forced 20 µV and 50 mV each way, at 0 and 70 °C (27 °C held out: the laws land within 0.2 to 4.3 % of it); the
whole IP with its supply swept down gives the supply step, and the whole IP at code 11111 gives iq (27 °C held out:
within 0.5 to 4.3 %). It then compares the compiled model with the whole IP at codes 3, 10, 19, 27 and 0 to 70 °C,
none of them fitted, in both modes: err_mv is 0.316 / 0.362 / 0.329 mV at tt / ss / ff (row model, ≤ 3 mV), and
runs the kick bench's own deck (benches/kick.sp: fast mode, code 10000, 2 pF, six 200 fF kicks) once with the
transistors and once with the model in their place, nothing fitted to it:

| kick (worst of six) | tt | ss | ff |
|---|---|---|---|
| dip, transistors / model (mV) | 22.75 / 23.25 | 22.77 / 23.20 | 23.42 / 23.99 |
| back within 0.5 mV, transistors / model (µs) | 1.135 / 1.098 | 1.474 / 1.393 | 0.784 / 0.804 |
| model / transistors | 0.968 | 0.946 | 1.025 |

(Before this model the kick came back in 53 ns at tt against the transistors' 1.1 µs: the output slewed at the
source limit; design notes, item 47.) Runs: `make model-card` (`signoff sim signoff/recava.toml model --corner tt`,
build/model-card/) and `signoff sim signoff/recava.toml model --corner ss`, `... --corner ff`.

The model's supply current against the transistors (code 11111, no load, bench model's DC operating points; the
supply bench's transient means at tt, `signoff sim signoff/recava.toml supply --corner tt --at temp=0,27,70 --at
fast=0,1`, read 1.453 / 9.448 / 103.6 nA and 1302 / 1319 / 1430 nA):

| supply current, transistors / model | 0 °C | 27 °C | 70 °C |
|---|---|---|---|
| slow, tt (nA) | 1.447 / 1.447 | 9.44 / 9.51 | 103.6 / 103.6 |
| slow, ss (nA) | 0.651 / 0.651 | 4.56 / 4.61 | 55.2 / 55.2 |
| slow, ff (nA) | 3.20 / 3.20 | 19.5 / 19.6 | 194.8 / 194.8 |
| fast, tt (µA) | 1.301 / 1.301 | 1.319 / 1.356 | 1.430 / 1.430 |
| fast, ss (µA) | 1.107 / 1.107 | 1.116 / 1.135 | 1.172 / 1.172 |
| fast, ff (µA) | 1.567 / 1.567 | 1.603 / 1.672 | 1.815 / 1.815 |

**Outside 0 to 70 °C** (a record, not a row; bench model, the same codes and both modes): the model reads +9.1 mV
at −40 °C and −9.1 mV at 125 °C against the transistors at tt (worst of codes 3, 10, 19, 27); +9.4 / −13.1 mV at
ss, +7.7 / −5.6 mV at ff. Use it between 0 and 70 °C.

With a DC load of twice a limit (tests/test_model_compiled.py, typical card, 27 °C) vref sits 0.41 V below vss
(slow, 13.9 nA drawn), 0.53 V below vss (fast, 1.92 µA), 0.64 V above vdd (slow, 103 µA pushed in) and 0.65 V above
vdd (fast, 160 µA); without the clamps (tests/faults/model_clamps_removed.patch) the same loads put it at −694 V,
−96 kV and millions of volts.

The fitted parameters, from the run of `make model-records` (rout, the limits, the offsets and the DC law; the
output's dynamics and iq from the runs named above):

| parameter | what | tt | ss | ff |
|---|---|---|---|---|
| v0 (mV) | vc at 27 °C, code 10000, 1.8 V | 259.5 | 254.6 | 265.6 |
| a1 (µV/K) | slope at code 10000 | +7.8 | -26.8 | +60.4 |
| a2 (µV/K²) | curvature | -0.080 | -0.413 | +0.189 |
| m0, m1 (1/K) | code-law factor and its drift | 1.362, 0.00254 | 1.311, 0.00178 | 1.435, 0.00333 |
| λ (mV/V) | supply term | 0.48 | 0.46 | 0.52 |
| vos_s, dvos_s (mV, µV/K) | buffer offset, slow mode | 0.424, 1.19 | 0.475, 1.26 | 0.339, 1.07 |
| vos_f, dvos_f (mV, µV/K) | buffer offset, fast mode | 0.444, 0.56 | 0.470, 0.82 | 0.382, 0.25 |
| rout_s, rout_f (Ω) | closed-loop output resistance at 27 °C | 52.8 k, 538 | 117 k, 669 | 21.4 k, 384 |
| tau_s, tau_f (µs) | closed-loop time constant at 27 °C, nothing on vref | 36.8, 0.374 | 85.2, 0.497 | 15.9, 0.271 |
| gout_s, gout_f (µS) | output stage's transconductance at 27 °C | 0.244, 20.3 | 0.143, 19.6 | 0.415, 21.2 |
| isrc_s, isnk_s | slow-mode saturation currents at 27 °C | 6.94 nA, 51.5 µA | 3.37 nA, 38.4 µA | 14.3 nA, 66.2 µA |
| isrc_f, isnk_f | fast-mode saturation currents at 27 °C | 961 nA, 79.8 µA | 804 nA, 67.6 µA | 1180 nA, 93.2 µA |
| easrc_s (eV) | slow source limit's activation energy (rout, tau, gout and the other limits have their own) | 0.493 | 0.513 | 0.474 |
| iq_s (nA), eaiq_s (eV) | supply current, slow mode, code 11111, at 27 °C | 9.51, 0.493 | 4.61, 0.513 | 19.6, 0.474 |
| iq_f (µA), eaiq_f (eV) | supply current, fast mode, code 11111, at 27 °C | 1.356, 0.011 | 1.135, 0.007 | 1.672, 0.017 |
| vdo_s, vdo_f (V) | supply-valid step at 0.99 | 0.846, 0.827 | 0.804, 0.777 | 0.915, 0.915 |

tau was 1/(2π f−3dB) with 2 pF before (0.289 µs fast at tt); it is now the loop's first-order term, and the −3 dB
frequency with 2 pF follows from tau and gout together.

The model's defaults are the typical card, model/recava_tt.card (written by `make model-card`; tests/test_model_card.py
fails when they differ), so a bare instance is the typical part. Every corner's card is in its run folder
(model_fit.json). To simulate with the model in ngspice:

```
* the typical card (model/recava_tt.card)
.model recava_tt recava
+ t0=27 n0=22 w=1 nref=38 v0=0.2595283263 a1=7.828185816e-06 a2=-7.986842868e-08 m0=1.362355893 m1=0.002538300491 lambda=0.0004803333333
+ vos_s=0.0004242737805 dvos_s=1.193292683e-06 vos_f=0.000444022561 dvos_f=5.615853659e-07 rout_s=52784.31662 rout_f=538.164018 tau_s=3.679822532e-05 tau_f=3.7420311e-07
+ vdo_s=0.8460450641 vdw_s=0.1439739464 vdo_f=0.8267102404 vdw_f=0.1283348156 eatau_s=-0.4603905085 eatau_f=-0.008345344238 earout_s=-0.4430584379 earout_f=0.006180265117
+ isrc_s=6.941758591e-09 easrc_s=0.4930584921 isnk_s=5.149878822e-05 easnk_s=-0.02489069787 isrc_f=9.600441687e-07 easrc_f=0.009411046153 isnk_f=7.978713198e-05 easnk_f=-0.06056070723
+ gout_s=2.441205444e-07 eagout_s=0.4238982704 gout_f=2.024150968e-05 eagout_f=-0.00895241474
+ iq_s=9.514996247e-09 eaiq_s=0.4929058284 iq_f=1.356217266e-06 eaiq_f=0.01094891257
Ndut vdd 0 vref mode trim0 trim1 trim2 trim3 trim4 recava_tt
.control
pre_osdi build/recava.osdi
op
.endc
```

Where the model stands in for the transistors: records too long for CI (the trim law above, docs/model-records.md)
and system simulations of the chip. Its trimmed tempco is not a figure of the part: the bow left after trim (about
0.5 mV) is of the size of the model's error, so the model reads 11.6 / 28.3 / 8.9 ppm/°C where the transistors read 30.3 /
31.6 / 20.0 (docs/model-records.md).

## Noise

No noise figure is given: the specification has no noise row and no noise run was made.
