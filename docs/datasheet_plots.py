#!/usr/bin/env python3
"""Write the datasheet's plots (docs/datasheet.md) from the named runs of `make datasheet-runs`.

Every run simulates recava_core extracted by Magic (C only), recava_wells beside it, the other leaves as
schematics (signoff/recava.toml); each run folder's cells.spice says so in its second line, and this script checks
it. Run folders are signoff's own, build/signoff/recava.sim.BENCH/spec/BENCH/POINT/:

    PNG (docs/)          bench    corners and conditions                     run folders (build/signoff/recava.sim.BENCH/
                                                                             spec/BENCH/...)
    ds_tempco.png        trim     tt, ss, ff; trimmed code, 0..70 C          {tt,ss,ff}/corner_trimmed.log, command.log
    ds_supply.png        supply   tt, ss, ff; code 11111; 0, 35, 70 C;       {tt,ss,ff}_fast_{0,1}_temp_{0.0,35.0,70.0}/
                                  both modes                                 post.log
    ds_kick.png          kick     tt, ss, ff; fast mode, code 10000          {tt,ss,ff}/kick.txt, run.log, post.log
    ds_modes.png         system   tt, ss, ff; code 10000; rise and fall      {tt,ss,ff}/system.txt, post.log
    ds_startup.png       startup  tt, ss, ff; 0 C, code 00000; both modes    {tt,ss,ff}_fast_{0,1}_temp_0/startup.txt,
    ds_startup_idd.png            (vref; supply current)                     post.log
    ds_brownout.png      startup  tt, ss, ff; 0 C, code 00000; slow mode;    {tt,ss,ff}_dip_1_fast_0_temp_0/startup.txt,
                                  the dip (design review G2)                 post.log
    ds_mismatch.png      trim_mc  ss, 1.62 V, 0 C; 40 mismatch draws         ss_sample_{1..40}/command.log
    ds_trim_law.png      model    tt, ss, ff; slow mode; all 32 codes,       build/model/trim_law_{tt,ss,ff}.csv
                                  0..70 C; cards of bench model's run        (`make model-records`)
    ds_psrr.png          psrr     tt, ss, ff; slow mode, code 10000;         {tt,ss,ff}/psrr.txt, run.log, post.log
                                  10 Hz to 100 kHz
    ds_supplystep.png    supplystep tt, ss, ff; both modes, code 10000;      {tt,ss,ff}_fast_{0.0,1.0}/supplystep.txt,
                                  0.18 V in 1 us and back                    post.log

    python3 docs/datasheet_plots.py            every plot
    python3 docs/datasheet_plots.py NAME ...   some of them (tempco supply kick modes startup brownout mismatch
                                               trim_law psrr supplystep)

A run folder, a file or a figure that is missing or cannot be read stops the script with a message and exit 1;
no plot is drawn from part of its runs.
"""
from __future__ import annotations

import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from recava import measure, post, spice  # noqa: E402

SIGNOFF = ROOT / "build/signoff"
DOCS = ROOT / "docs"
CORNERS = ("tt", "ss", "ff")
COLOURS = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:green"}
SIZE = (6, 3)                       # inches at dpi 100: 600 x 300 px
DPI = 100
TEMPS_BOX = list(range(0, 71, 5))   # recava/bench_trim.py's box sweep
SUPPLY_TEMPS = (0.0, 35.0, 70.0)    # Makefile datasheet-runs: supply --at temp=0,35,70
MC_SAMPLES = 40
MC_TC_MAX = 250.0                   # ppm/C, the specification's mismatch row
MC_DEV_MAX = 5.0                    # %
EXTRACTED = "recava_core, extracted by Magic"


class PlotError(RuntimeError):
    """A run, a file or a figure that a plot needs is missing or unreadable."""


def run_folder(bench: str, point: str) -> Path:
    """build/signoff/recava.sim.BENCH/spec/BENCH/POINT, which must exist and hold the extracted core."""
    f = SIGNOFF / f"recava.sim.{bench}" / "spec" / bench / point
    if not f.is_dir():
        raise PlotError(f"{f.relative_to(ROOT)}: no such run folder (make datasheet-runs)")
    cells = f / "cells.spice"
    if not cells.is_file():
        raise PlotError(f"{cells.relative_to(ROOT)}: no such file")
    if EXTRACTED not in "".join(cells.read_text().splitlines(True)[:3]):
        raise PlotError(f"{cells.relative_to(ROOT)}: its core is not the extraction (no '{EXTRACTED}')")
    return f


def rel(p: Path) -> str:
    return str(p.relative_to(SIGNOFF))


def figures(path: Path, names: list[str]) -> dict[str, float]:
    """The figures `names` printed as `name = number` in `path`; each must be there and finite."""
    if not path.is_file():
        raise PlotError(f"{path.relative_to(ROOT)}: no such file")
    f = spice.parse_figures(path.read_text())
    missing = [n for n in names if n not in f or not np.isfinite(f[n])]
    if missing:
        raise PlotError(f"{path.relative_to(ROOT)}: no finite figure {', '.join(missing)}")
    return {n: f[n] for n in names}


def waveform(path: Path, columns: list[str]) -> dict[str, np.ndarray]:
    """A wrdata file read by recava.measure, its columns renamed to `columns` (time first)."""
    try:
        d = measure.read_wrdata(path)
    except measure.MeasureError as e:
        raise PlotError(str(e)) from None
    if len(d) != len(columns):
        raise PlotError(f"{path.relative_to(ROOT)}: columns {list(d)}, expected {len(columns)} ({columns})")
    return dict(zip(columns, d.values()))


def save(fig, name: str) -> Path:
    out = DOCS / name
    fig.tight_layout()
    fig.savefig(out, dpi=DPI)
    plt.close(fig)
    return out


def label(ax, xlabel: str, ylabel: str, title: str, legend_size: float) -> None:
    """Axis labels, a title, a legend and a light grid, as every plot here has them."""
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.set_title(title, fontsize=9)
    ax.legend(fontsize=legend_size)
    ax.grid(alpha=0.3)


def tempco() -> Path:
    """Bench trim at tt, ss, ff: vref at the picked code over 0..70 C (corner_trimmed.log box_0..box_14)."""
    fig, ax = plt.subplots(figsize=SIZE, dpi=DPI)
    for c in CORNERS:
        f = run_folder("trim", c)
        got = figures(f / "command.log", ["code", "tc_ppm"])
        box = figures(f / "corner_trimmed.log", [f"box_{k}" for k in range(len(TEMPS_BOX))])
        v = np.array([box[f"box_{k}"] for k in range(len(TEMPS_BOX))])
        ax.plot(TEMPS_BOX, v * 1e3, "o-", ms=3, color=COLOURS[c],
                label=f"{c}: code {got['code']:.0f}, {got['tc_ppm']:.1f} ppm/C")
    label(ax, "temperature (C)", "vref (mV)", "trimmed vref, slow mode, core extracted (recava.sim.trim, tt ss ff)", 7)
    return save(fig, "ds_tempco.png")


def supply() -> Path:
    """Bench supply at tt, ss, ff, 0/35/70 C, both modes, code 11111: idd_na from each run's post.log."""
    fig, (slow, fast) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    for c in CORNERS:
        for mode, ax, scale in ((0, slow, 1.0), (1, fast, 1e-3)):
            idd = [figures(run_folder("supply", f"{c}_fast_{mode}_temp_{t:.1f}") / "post.log", ["idd_na"])["idd_na"]
                   for t in SUPPLY_TEMPS]
            ax.plot(SUPPLY_TEMPS, np.array(idd) * scale, "o-", ms=3, color=COLOURS[c], label=c)
    slow.set_yscale("log")
    slow.set_ylabel("supply current (nA)")
    slow.set_title("slow mode (mode = 0)", fontsize=9)
    fast.set_ylabel("supply current (uA)")
    fast.set_title("fast mode (mode = 1)", fontsize=9)
    for ax in (slow, fast):
        ax.set_xlabel("temperature (C)")
        ax.set_xticks(SUPPLY_TEMPS)
        ax.grid(alpha=0.3, which="both")
        ax.legend(fontsize=7)
    fig.suptitle("supply current, code 11111, core extracted (recava.sim.supply)", fontsize=9)
    return save(fig, "ds_supply.png")


def kick() -> Path:
    """Bench kick at tt, ss, ff: vref minus its fast-mode operating point (run.log vref_fast_op) over the six kicks;
    left the whole excursion, right the readings 5 us after each connect against the row's 0.5 mV."""
    fig, (full, zoom) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    t0, t1 = post.KICK_FIRST - 5e-6, post.KICK_FIRST + post.KICKS * post.KICK_PERIOD
    reads = np.array(post.kick_times(0.0))
    for c in CORNERS:
        f = run_folder("kick", c)
        op = figures(f / "run.log", ["vref_fast_op"])["vref_fast_op"]
        err = figures(f / "post.log", ["err_mv"])["err_mv"]
        d = waveform(f / "kick.txt", ["time", "vref"])
        sel = (d["time"] >= t0) & (d["time"] <= t1)
        if not np.any(sel):
            raise PlotError(f"{rel(f)}/kick.txt holds no point between {t0 * 1e6:g} and {t1 * 1e6:g} us")
        dev = (d["vref"][sel] - op) * 1e3
        for ax in (full, zoom):
            ax.plot(d["time"][sel] * 1e6, dev, lw=0.7, color=COLOURS[c], label=f"{c}: {err:.3f} mV")
        zoom.plot(reads * 1e6, (np.interp(reads, d["time"], d["vref"]) - op) * 1e3, "o", ms=3, color=COLOURS[c])
    for y in (-0.5, 0.5):
        zoom.axhline(y, color="red", lw=0.8, ls="--")
    zoom.set_ylim(-0.6, 0.6)
    zoom.set_title("zoom: readings (dots), row 0.5 mV", fontsize=8)
    full.set_title("six 200 fF kicks", fontsize=8)
    full.set_ylabel("vref - fast op. point (mV)")
    full.legend(fontsize=6, title="err_mv", title_fontsize=6, loc="lower left", framealpha=0.9)
    for ax in (full, zoom):
        ax.set_xlabel("time after mode rises (us)")
        ax.grid(alpha=0.3)
    fig.suptitle("kick, fast mode, code 10000, core extracted (recava.sim.kick, tt ss ff)", fontsize=9)
    return save(fig, "ds_kick.png")


def modes() -> Path:
    """Bench system at tt, ss, ff: vref in % around the rise (against the settled fast level, as mode_rise) and
    after the fall (against the slow level before the rise, as mode_fall), edges found from the mode pin."""
    fig, (rise, fall) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    for c in CORNERS:
        f = run_folder("system", c)
        got = figures(f / "post.log", ["rise_dev_pct", "fall_dev_pct", "wake_us"])
        d = waveform(f / "system.txt", ["time", "mode", "vref"])
        t, v = d["time"], d["vref"]
        try:
            t_rise, t_fall = post.mode_edges(t, d["mode"])
            slow_level = measure.at(t, v, t_rise - post.BEFORE_RISE)
            fast_level = measure.at(t, v, t_rise + post.KICK_FIRST - post.BEFORE_CONNECT)
        except (post.PostError, measure.MeasureError) as e:
            raise PlotError(f"{rel(f)}/system.txt: {e}") from None
        s = (t >= t_rise - 5e-6) & (t <= t_rise + 40e-6)
        rise.plot((t[s] - t_rise) * 1e6, (v[s] - fast_level) / fast_level * 100, lw=0.8, color=COLOURS[c],
                  label=f"{c}: {got['rise_dev_pct']:.2f} %, wake {got['wake_us']:.1f} us")
        s = (t >= t_fall - 5e-6) & (t <= t_fall + post.AFTER_FALL)     # the last kick ends 14.9 us before the fall
        fall.plot((t[s] - t_fall) * 1e3, (v[s] - slow_level) / slow_level * 100, lw=0.8, color=COLOURS[c],
                  label=f"{c}: {got['fall_dev_pct']:.2f} %")
    for y in (-5, 5):
        rise.axhline(y, color="red", lw=0.8, ls="--")
    rise.axvspan(0, post.RISE_WINDOW * 1e6, color="grey", alpha=0.1)
    for y in (-1, 1):
        fall.axhline(y, color="red", lw=0.8, ls="--")
    rise.set_xlabel("time after mode rises (us)")
    rise.set_ylabel("vref deviation (%)")
    rise.set_title("rise, vs settled fast level (row 5 %)", fontsize=8)
    fall.set_xlabel("time after mode falls (ms)")
    fall.set_title("fall, vs slow level (row 1 %)", fontsize=8)
    for ax in (rise, fall):
        ax.legend(fontsize=6)
        ax.grid(alpha=0.3)
    fig.suptitle("mode changes, code 10000, core extracted (recava.sim.system, tt ss ff)", fontsize=9)
    return save(fig, "ds_modes.png")


STARTUP_COLUMNS = ["time", "vdd", "mode", "vref", "idd", "vr", "vc", "por"]


def _supply_events(f: Path, d: dict) -> tuple:
    try:
        return post.supply_events(d["time"], d["vdd"])
    except post.PostError as e:
        raise PlotError(f"{rel(f)}/startup.txt: {e}") from None


def _startup_runs():
    """{(corner, mode): (folder, t_ms, data)} of bench startup at 0 C."""
    runs = {}
    for c in CORNERS:
        for mode in (0, 1):
            f = run_folder("startup", f"{c}_fast_{mode}_temp_0")
            t_ms = figures(f / "post.log", ["t_ms"])["t_ms"]
            d = waveform(f / "startup.txt", STARTUP_COLUMNS)
            runs[c, mode] = (f, t_ms, d)
    return runs


def startup() -> list[Path]:
    """Bench startup at tt, ss, ff, 0 C, code 00000, both modes, against time after the 10 us supply ramp:
    ds_startup.png vref in % of its final value (the mean of the record's last 10 %, as recava.post startup) with
    the 1 % band; ds_startup_idd.png the supply current. Each corner's t_ms (post.log) is marked."""
    runs = _startup_runs()
    out = []
    for name, what in (("ds_startup.png", "vref"), ("ds_startup_idd.png", "idd")):
        fig, axes = plt.subplots(1, 2, figsize=SIZE, dpi=DPI, sharey=True)
        for mode, ax in enumerate(axes):
            for c in CORNERS:
                f, t_ms, d = runs[c, mode]
                t = (d["time"] - _supply_events(f, d)[0]) * 1e3
                if what == "vref":
                    try:
                        final = measure.final_value(d["time"], d["vref"], post.SETTLE_TOL)
                    except measure.MeasureError as e:
                        raise PlotError(f"{rel(f)}/startup.txt: vref: {e}") from None
                    y = (d["vref"] - final) / final * 100
                    label = f"{c}: {t_ms:.1f} ms, {final * 1e3:.1f} mV"
                else:
                    y = np.clip(d["idd"] * 1e9, 1e-2, None)
                    label = f"{c}: {t_ms:.1f} ms"
                ax.plot(t, y, lw=0.8, color=COLOURS[c], label=label)
                ax.axvline(t_ms, color=COLOURS[c], lw=0.6, ls=":")
            if what == "vref":
                for y in (-100 * post.SETTLE_TOL, 100 * post.SETTLE_TOL):
                    ax.axhline(y, color="red", lw=0.8, ls="--")
                ax.set_ylim(-30, 5)     # the lift lets go short of the final value: vref rises to it from below
            else:
                ax.set_yscale("log")
                ax.set_ylim(0.3, 1e4)
            ax.set_title(f"{'fast' if mode else 'slow'} mode", fontsize=8)
            ax.set_xlabel("time after the supply ramp (ms)")
            ax.set_xlim(-0.5, 30)
            ax.grid(alpha=0.3)
            ax.legend(fontsize=6, title="t_ms" + (", final" if what == "vref" else ""), title_fontsize=6)
        axes[0].set_ylabel("vref - final (% of final)" if what == "vref" else "supply current (nA)")
        fig.suptitle(f"start-up, 0 C, code 00000, core extracted (recava.sim.startup): "
                     f"{'vref' if what == 'vref' else 'supply current'}", fontsize=9)
        out.append(save(fig, name))
    return out


def brownout() -> Path:
    """Bench startup's dip case (design review G2) at tt, ss, ff, 0 C, code 00000, slow mode, against time after the
    supply's return: vref in % of its final value with the 1 % band and each dip_ms (post.log); vc and por on the
    right, in mV, over the first 300 us."""
    fig, (av, ac) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    for c in CORNERS:
        f = run_folder("startup", f"{c}_dip_1_fast_0_temp_0")
        got = figures(f / "post.log", ["dip_ms", "lift_pct"])
        d = waveform(f / "startup.txt", STARTUP_COLUMNS)
        _, down, back = _supply_events(f, d)
        if down is None:
            raise PlotError(f"{rel(f)}/startup.txt: the supply does not dip")
        try:
            final = measure.final_value(d["time"], d["vref"], post.SETTLE_TOL)
        except measure.MeasureError as e:
            raise PlotError(f"{rel(f)}/startup.txt: vref: {e}") from None
        t = (d["time"] - back) * 1e3
        s = (t >= -0.3) & (t <= 5)
        av.plot(t[s], (d["vref"][s] - final) / final * 100, lw=0.8, color=COLOURS[c],
                label=f"{c}: {got['dip_ms']:.2f} ms")
        av.axvline(got["dip_ms"], color=COLOURS[c], lw=0.6, ls=":")
        s = (t >= -0.15) & (t <= 0.3)
        ac.plot(t[s] * 1e3, d["vc"][s] * 1e3, lw=0.8, color=COLOURS[c], label=f"{c} vc (let go {got['lift_pct']:+.1f} %)")
        ac.plot(t[s] * 1e3, d["por"][s] * 1e3, lw=0.8, ls="--", color=COLOURS[c], label=f"{c} por")
    for y in (-100 * post.SETTLE_TOL, 100 * post.SETTLE_TOL):
        av.axhline(y, color="red", lw=0.8, ls="--")
    av.set_ylim(-15, 15)
    av.set_xlabel("time after the supply's return (ms)")
    av.set_ylabel("vref - final (% of final)")
    av.set_title("vref, dip_ms (row brownout 5 ms)", fontsize=8)
    ac.set_xlabel("time after the supply's return (us)")
    ac.set_ylabel("mV")
    ac.set_title("vc and the lift's gate por", fontsize=8)
    for ax in (av, ac):
        ax.legend(fontsize=5)
        ax.grid(alpha=0.3)
    fig.suptitle("brown-out: 0 V for 100 us, 10 us edges, 0 C, code 00000, slow, core extracted (recava.sim.startup)",
                 fontsize=7)
    return save(fig, "ds_brownout.png")


def mismatch() -> Path:
    """Bench trim_mc at ss, 40 draws: histograms of the picked code, the trimmed tc_ppm and dev_pct
    (each sample's command.log), with the mismatch row's limits."""
    base = SIGNOFF / "recava.sim.trim_mc/spec/trim_mc"
    rows = []
    for k in range(1, MC_SAMPLES + 1):
        f = run_folder("trim_mc", f"ss_sample_{k}")
        rows.append(figures(f / "command.log", ["code", "tc_ppm", "dev_pct", "ok"]))
    extra = sorted(p.name for p in base.iterdir() if p.is_dir() and p.name not in
                   {f"ss_sample_{k}" for k in range(1, MC_SAMPLES + 1)}) if base.is_dir() else []
    if extra:
        raise PlotError(f"{base.relative_to(ROOT)} holds other runs too ({', '.join(extra)}); rerun trim_mc alone")
    code = np.array([r["code"] for r in rows])
    tc = np.array([r["tc_ppm"] for r in rows])
    dev = np.array([r["dev_pct"] for r in rows])
    ok = int(sum(r["ok"] for r in rows))
    fig, (ac, at, ad) = plt.subplots(1, 3, figsize=SIZE, dpi=DPI)
    ac.hist(code, bins=np.arange(code.min() - 0.5, code.max() + 1.5), color="grey", edgecolor="k")
    ac.set_xticks(np.arange(code.min(), code.max() + 1))
    ac.set_xlabel("picked code")
    ac.set_ylabel("draws")
    at.hist(tc, bins=np.arange(0, MC_TC_MAX + 10, 5), color="grey", edgecolor="k")
    at.axvline(MC_TC_MAX, color="red", ls="--", lw=0.8)
    at.set_xlim(0, MC_TC_MAX * 1.05)
    at.set_xlabel("tc_ppm (ppm/C)")
    ad.hist(dev, bins=np.arange(-MC_DEV_MAX - 0.5, MC_DEV_MAX + 0.75, 0.25), color="grey", edgecolor="k")
    for x in (-MC_DEV_MAX, MC_DEV_MAX):
        ad.axvline(x, color="red", ls="--", lw=0.8)
    ad.set_xlim(-MC_DEV_MAX * 1.1, MC_DEV_MAX * 1.1)
    ad.set_xlabel("dev_pct (%)")
    for ax in (ac, at, ad):
        ax.grid(alpha=0.3)
        ax.yaxis.get_major_locator().set_params(integer=True)
    fig.suptitle(f"mismatch, ss 1.62 V 0 C, 40 draws, core extracted (recava.sim.trim_mc): {ok} of {len(rows)} ok",
                 fontsize=9)
    return save(fig, "ds_mismatch.png")


def _trim_law_file(path: Path) -> tuple[list[int], list[float]]:
    """One corner's trim law (columns code, temp_c, vref_v): the slope of vref against temperature at each code,
    as the least-squares line over the file's temperatures, in uV/C."""
    name = path.relative_to(ROOT)
    if not path.is_file():
        raise PlotError(f"{name}: no such file (written by `make model-records`)")
    by_code: dict[int, list[tuple[float, float]]] = {}
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"code", "temp_c", "vref_v"} <= set(reader.fieldnames):
            raise PlotError(f"{name}: columns {reader.fieldnames}, expected code, temp_c, vref_v")
        for k, r in enumerate(reader, start=2):
            try:
                code, temp, v = int(r["code"]), float(r["temp_c"]), float(r["vref_v"])
            except (TypeError, ValueError):
                raise PlotError(f"{name}:{k}: not a number: {r}") from None
            if not (np.isfinite(temp) and np.isfinite(v)):
                raise PlotError(f"{name}:{k}: a value is not finite: {r}")
            by_code.setdefault(code, []).append((temp, v))
    if sorted(by_code) != list(range(32)):
        raise PlotError(f"{name}: codes {sorted(by_code)[:3]}..., expected all 32")
    slopes = []
    for c in range(32):
        pts = np.array(sorted(by_code[c]))
        if len(np.unique(pts[:, 0])) < 2:
            raise PlotError(f"{name}: code {c} has fewer than two temperatures")
        slopes.append(np.polyfit(pts[:, 0], pts[:, 1], 1)[0] * 1e6)
    return list(range(32)), slopes


def trim_law() -> Path:
    """The trim law from the Verilog-A model fitted at each corner: build/model/trim_law_CORNER.csv, written by
    `make model-records` (recava/model_records.py) from the cards of bench model's run at tt, ss and ff."""
    fig, ax = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner in CORNERS:
        codes, slopes = _trim_law_file(ROOT / "build" / "model" / f"trim_law_{corner}.csv")
        ax.plot(codes, slopes, "o-", ms=3, label=corner)
    ax.axhline(0, color="k", lw=0.6)
    label(ax, "trim code", "vref slope, 0 to 70 C (uV/C)",
          "trim law, Verilog-A model fitted at each corner (make model-records)", 8)
    return save(fig, "ds_trim_law.png")


def _freq(f: float) -> str:
    return f"{f / 1e3:.3g} kHz" if f >= 1e3 else f"{f:.3g} Hz"


def psrr() -> Path:
    """Bench psrr at tt, ss, ff (slow mode, code 10000): the rejection from 10 Hz to 100 kHz, the 1 kHz figure
    (row psrr_1k, run.log) and the band's worst (post.log) marked."""
    fig, ax = plt.subplots(figsize=SIZE, dpi=DPI)
    for c in CORNERS:
        f = run_folder("psrr", c)
        d = waveform(f / "psrr.txt", ["frequency", "rej_db"])
        at1k = figures(f / "run.log", ["psrr_db"])["psrr_db"]
        worst = figures(f / "post.log", ["psrr_band_db", "f_worst_khz"])
        ax.semilogx(d["frequency"], d["rej_db"], color=COLOURS[c],
                    label=f"{c}: {at1k:.1f} dB at 1 kHz, worst {worst['psrr_band_db']:.1f} dB at "
                          f"{_freq(worst['f_worst_khz'] * 1e3)}")
        ax.plot([1e3], [at1k], "o", ms=4, color=COLOURS[c])
        ax.plot([worst["f_worst_khz"] * 1e3], [worst["psrr_band_db"]], "v", ms=5, color=COLOURS[c])
    ax.axhline(40, color="k", lw=0.8, ls=":")
    label(ax, "frequency (Hz)", "supply rejection (dB)",
          "supply rejection, slow mode, code 10000, 2 pF (recava.sim.psrr); o 1 kHz, v worst", 6.5)
    return save(fig, "ds_psrr.png")


def _step_folder(c: str, mode: int) -> Path:
    for point in (f"{c}_fast_{mode}.0", f"{c}_fast_{mode}"):
        if (SIGNOFF / "recava.sim.supplystep" / "spec" / "supplystep" / point).is_dir():
            return run_folder("supplystep", point)
    return run_folder("supplystep", f"{c}_fast_{mode}.0")


def supplystep() -> Path:
    """Bench supplystep at tt, ss, ff, both modes: vref against its level before the step, over each segment."""
    fig, axes = plt.subplots(1, 2, figsize=SIZE, dpi=DPI, sharey=True)
    for mode, ax in ((0, axes[0]), (1, axes[1])):
        for c in CORNERS:
            f = _step_folder(c, mode)
            d = waveform(f / "supplystep.txt", ["time", "vdd", "vref"])
            fig_ = figures(f / "post.log", ["step_mv", "settle_ms", "back_mv", "back_settle_ms"])
            t, v = d["time"], d["vref"]
            ref = measure.at(t, v, post.STEP_AT - post.STEP_BEFORE)
            sel = t >= post.STEP_AT - 2e-3
            ax.plot((t[sel] - post.STEP_AT) * 1e3, (v[sel] - ref) * 1e3, color=COLOURS[c], lw=0.9,
                    label=f"{c}: {fig_['step_mv']:+.1f} mV, {fig_['settle_ms']:.2g} ms; back "
                          f"{fig_['back_mv']:+.1f} mV, {fig_['back_settle_ms']:.2g} ms")
        label(ax, "time after the step (ms)", "vref - level before (mV)" if mode == 0 else "",
              f"{'fast' if mode else 'slow'} mode", 6)
    fig.suptitle("supply step 0.18 V in 1 us at 0 ms and back at 20 ms, code 10000 (recava.sim.supplystep)",
                 fontsize=8)
    return save(fig, "ds_supplystep.png")


PLOTS = {"tempco": tempco, "supply": supply, "kick": kick, "modes": modes, "startup": startup,
         "brownout": brownout, "mismatch": mismatch, "trim_law": trim_law, "psrr": psrr, "supplystep": supplystep}
DEFAULT = list(PLOTS)


def main(argv: list[str]) -> int:
    names = argv or DEFAULT
    unknown = [n for n in names if n not in PLOTS]
    if unknown:
        print(f"datasheet_plots: unknown plot {', '.join(unknown)}; there are {', '.join(PLOTS)}", file=sys.stderr)
        return 2
    failed = []
    for n in names:
        try:
            made = PLOTS[n]()
        except PlotError as e:
            print(f"datasheet_plots: {n}: FAILED: {e}", file=sys.stderr)
            failed.append(n)
            continue
        for p in made if isinstance(made, list) else [made]:
            print(f"{n}: wrote {p.relative_to(ROOT)}")
    if failed:
        print(f"datasheet_plots: {len(failed)} of {len(names)} plots failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
