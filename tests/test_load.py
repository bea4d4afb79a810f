"""The load bench's figures (recava.post load, design review D4 and E5) on synthetic ramps with known answers."""

import numpy as np
import pytest

from recava import post

V0, VC, VR = 0.2600, 0.2596, 0.2628     # unloaded vref, vc, and a regulating vr (1.2 % off vc)
BAND = 0.5e-3
OP = {"vref_op": V0, "vc_op": VC}


def ramp(move, way, vr=VR, vc_drift=lambda t: 0 * t, step=0.2e-3, rate=5.0, t_end=1.6):
    """The deck's record: current 10^(-12 + rate t) A out of vref (source) or into it (sink); vc = VC + vc_drift(t);
    vref = vc + (V0 - VC) + move(|I|)."""
    t = np.arange(0, t_end + step / 2, step)
    s = post.LOAD_WAYS[way]
    i = s * 10.0 ** (-12 + rate * t)
    vc = VC + vc_drift(t)
    return {"time": t, "i": i, "vref": vc + (V0 - VC) + move(np.abs(i)), "vc": vc, "vr": vr + 0 * t}


def linear(r, sign):
    """vref moves r * I, down (sign -1) or up (+1)."""
    return lambda i: sign * r * i


def knee(r, i_lim):
    """Drawn current: vref falls r * I / (1 - I / i_lim), the output stage running out at i_lim."""
    return lambda i: -r * i / np.clip(1 - i / i_lim, 1e-9, None)


# the limit each way: known answers, tight enough to catch a factor of 2 -----------------------------------------

def test_source_limit_linear():
    assert post.load_limit(ramp(linear(100e3, -1), "source"), OP, "source", False) == pytest.approx(5e-9, rel=1e-6)


def test_sink_limit_linear():
    assert post.load_limit(ramp(linear(25e3, +1), "sink"), OP, "sink", False) == pytest.approx(20e-9, rel=1e-6)


def test_source_limit_at_the_knee():
    r, i_lim = 540.0, 0.936e-6         # fast mode at tt: rout x I_lim = 0.51 mV, the knee just past the band
    want = BAND / (r + BAND / i_lim)
    assert post.load_limit(ramp(knee(r, i_lim), "source"), OP, "source", False) == pytest.approx(want, rel=1e-4)


def test_the_first_crossing_counts():
    # vref leaves the band at 4 nA, comes back inside, then leaves again at 10 nA: the range ends at 4 nA
    def move(i):
        return np.where((i > 4e-9) & (i < 8e-9), -0.6e-3, -np.minimum(i, 4e-9) / 4e-9 * 0.4e-3
                        - np.where(i >= 8e-9, (i - 8e-9) * 1e5, 0))
    assert post.load_limit(ramp(move, "source"), OP, "source", False) == pytest.approx(4e-9, rel=0.003)


def test_vref_is_read_against_vc():
    # vc drifts 80 uV over the ramp and vref with it: the buffer's part, vref - vc, is what the load moves
    d = ramp(linear(100e3, -1), "source", vc_drift=lambda t: 80e-6 * t / 1.6)
    assert post.load_limit(d, OP, "source", False) == pytest.approx(5e-9, rel=1e-6)


def test_vc_leaving_its_level_is_refused():
    d = ramp(linear(100e3, -1), "source", vc_drift=lambda t: 300e-6 * t / 1.6)   # 139 uV at the limit
    with pytest.raises(post.PostError, match="vc leaves"):
        post.load_limit(d, OP, "source", False)


# direction: a swapped sign of the current or of vref's move is refused -------------------------------------------

def test_source_record_with_current_into_vref_is_refused():
    with pytest.raises(post.PostError, match="not all out of"):
        post.load_limit(ramp(linear(100e3, -1), "sink"), OP, "source", False)


def test_sink_record_with_current_out_of_vref_is_refused():
    with pytest.raises(post.PostError, match="not all into"):
        post.load_limit(ramp(linear(25e3, +1), "source"), OP, "sink", False)


def test_vref_rising_under_a_drawn_current_is_refused():
    with pytest.raises(post.PostError, match="direction"):
        post.load_limit(ramp(linear(100e3, +1), "source"), OP, "source", False)


def test_vref_falling_under_a_pushed_current_is_refused():
    with pytest.raises(post.PostError, match="direction"):
        post.load_limit(ramp(linear(25e3, -1), "sink"), OP, "sink", False)


def test_unknown_way_is_refused():
    with pytest.raises(post.PostError):
        post.load_limit(ramp(linear(100e3, -1), "source"), OP, "drain", False)


def test_a_falling_current_is_refused():
    d = ramp(linear(100e3, -1), "source")
    d["i"] = d["i"][::-1].copy()
    with pytest.raises(post.PostError):
        post.load_limit(d, OP, "source", False)


# no figure: a ramp that never leaves the band, does not start at the unloaded level, or steps too coarsely --------

def test_a_ramp_that_never_leaves_the_band_gives_no_figure():
    with pytest.raises(post.PostError, match="never leaves"):
        post.load_limit(ramp(linear(1.0, -1), "source"), OP, "source", False)     # 1 ohm: 0.1 mV at 100 uA


def test_a_ramp_that_starts_off_the_unloaded_level_is_refused():
    with pytest.raises(post.PostError, match="starts"):
        post.load_limit(ramp(linear(100e3, -1), "source"), {"vref_op": V0 + 20e-6, "vc_op": VC}, "source", False)


def test_a_coarse_record_is_refused():
    d = ramp(linear(100e3, -1), "source", step=2e-3)       # 0.01 decade, 2.3 % a step
    with pytest.raises(post.PostError, match="steps"):
        post.load_limit(d, OP, "source", False)


def test_a_missing_record_is_refused():
    with pytest.raises(post.PostError, match="no source record"):
        post.load_limit(None, OP, "source", False)


@pytest.mark.parametrize("bad", ["nan", "short", "column", "order"])
def test_a_garbled_record_is_refused(bad):
    d = ramp(linear(100e3, -1), "source")
    if bad == "nan":
        d["vref"][3] = np.nan
    elif bad == "short":
        d["vref"] = d["vref"][:-1]
    elif bad == "column":
        del d["vr"]
    else:
        d["time"] = d["time"][::-1].copy()
    with pytest.raises(post.PostError):
        post.load_limit(d, OP, "source", False)


# regulation (R9) where vref leaves the band, fast mode only -----------------------------------------------------

def test_fast_mode_needs_the_loop_to_regulate_at_the_limit():
    d = ramp(linear(540.0, -1), "source", vr=0.0)
    with pytest.raises(post.NotRegulating):
        post.load_limit(d, OP, "source", True)
    assert post.load_limit(d, OP, "source", False) == pytest.approx(BAND / 540.0, rel=1e-6)


@pytest.mark.parametrize("lost_at,caught", [("limit", True), ("before", True), ("past", True), ("start", False),
                                            ("end", False)])
def test_regulation_is_read_where_vref_leaves_the_band(lost_at, caught):
    # design review G6: the loop regulates everywhere but in one place; only a loss at the limit itself (the two
    # points around the band's edge) refuses the figure, a loss at the ramp's start or end does not
    d = ramp(linear(540.0, -1), "source")
    lim = BAND / 540.0
    j = int(np.nonzero(np.abs(d["i"]) > lim)[0][0])
    where = {"limit": [j - 1, j], "before": [j - 1], "past": [j], "start": [0, 1], "end": [-2, -1]}[lost_at]
    d["vr"] = d["vr"].copy()
    d["vr"][where] = 0.0
    if caught:
        with pytest.raises(post.NotRegulating):
            post.load_limit(d, OP, "source", True)
    else:
        assert post.load_limit(d, OP, "source", True) == pytest.approx(lim, rel=1e-6)


# the whole run: operating point, rout, both ways ----------------------------------------------------------------

def figs(**kw):
    d = {"vdd_op": 1.8, "mode_op": 0.0, "vref_op": V0, "vc_op": VC, "vr_op": 1e-7,
         "rout_ohm": 51713.0, "tf_v_per_a": -51713.0}
    d.update(kw)
    return d


def ramp2x(move, way, **kw):
    """The same ramp at twice the rate (the deck's check of vref's lag)."""
    return ramp(move, way, rate=10.0, step=0.1e-3, t_end=0.8, **kw)


def ramps(src=linear(100e3, -1), snk=linear(25e3, +1), src2=None, snk2=None):
    return {"source": ramp(src, "source"), "sink": ramp(snk, "sink"),
            "source_2x": ramp2x(src2 or src, "source"), "sink_2x": ramp2x(snk2 or snk, "sink")}


def test_load_figures_and_units():
    out, misses = post.load(figs(), ramps())
    assert misses == []
    assert out["i_source_na"] == pytest.approx(5.0, rel=1e-6)
    assert out["i_sink_na"] == pytest.approx(20.0, rel=1e-6)
    assert out["rout_kohm"] == pytest.approx(51.713)


def test_load_keeps_the_ways_apart():
    # unequal values each way, then the same swapped: each figure follows its own record
    out, _ = post.load(figs(), ramps(linear(25e3, -1), linear(100e3, +1)))
    assert out["i_source_na"] == pytest.approx(20.0, rel=1e-6)
    assert out["i_sink_na"] == pytest.approx(5.0, rel=1e-6)


def test_load_gives_one_way_when_the_other_never_leaves_the_band():
    out, misses = post.load(figs(), ramps(snk=linear(1.0, +1)))
    assert out["i_source_na"] == pytest.approx(5.0, rel=1e-6)
    assert "i_sink_na" not in out
    assert len(misses) == 1 and "i_sink_na" in misses[0] and "never leaves" in misses[0]


@pytest.mark.parametrize("k,ok", [(1.005, True), (0.995, True), (1.02, False), (0.98, False)])
def test_load_needs_the_ramp_at_twice_the_rate_to_agree(k, ok):
    # the 2x ramp moves vref k times as far (a lag): within 1 % the slow ramp's figure stands, past it none, each way
    out, misses = post.load(figs(), ramps(src2=linear(100e3 * k, -1), snk2=linear(25e3 * k, +1)))
    if ok:
        assert misses == []
        assert out["i_source_na"] == pytest.approx(5.0, rel=1e-6)
        assert out["i_sink_na"] == pytest.approx(20.0, rel=1e-6)
    else:
        assert "i_source_na" not in out and "i_sink_na" not in out
        assert len(misses) == 2 and all("twice" in m for m in misses)


def test_load_refuses_a_missing_2x_ramp():
    r = ramps()
    del r["sink_2x"]
    out, misses = post.load(figs(), r)
    assert "i_sink_na" not in out and out["i_source_na"] == pytest.approx(5.0, rel=1e-6)
    assert len(misses) == 1 and "no sink record" in misses[0]


def test_load_refuses_an_operating_point_where_vref_does_not_follow_vc():
    with pytest.raises(post.PostError, match="follow"):
        post.load(figs(vref_op=0.03, vc_op=0.476), ramps())


def test_load_refuses_a_fast_operating_point_that_does_not_regulate():
    with pytest.raises(post.NotRegulating):
        post.load(figs(mode_op=1.8, vr_op=0.0), ramps())
    out, misses = post.load(figs(mode_op=1.8, vr_op=VR), ramps())
    assert misses == [] and out["i_source_na"] == pytest.approx(5.0, rel=1e-6)


@pytest.mark.parametrize("name", ["vref_op", "vc_op", "mode_op", "rout_ohm", "tf_v_per_a"])
def test_load_refuses_a_missing_scalar(name):
    f = figs()
    del f[name]
    with pytest.raises(post.PostError):
        post.load(f, ramps())


def test_load_refuses_rout_that_disagrees_with_the_transfer_function():
    with pytest.raises(post.PostError, match="disagree"):
        post.load(figs(tf_v_per_a=+51713.0), ramps())


# the deck's files through main ----------------------------------------------------------------------------------

def write_run(folder, garble=None):
    (folder / "run.log").write_text("\n".join(f"{k} = {v:.10e}" for k, v in figs().items()) + "\n")
    for way, d in ramps().items():
        name = f"load_{way}.txt"
        rows = ["time i(vam) v(vref) v(xdut.vc) v(xdut.vr)"]
        rows += [" ".join(f"{d[k][n]:.10e}" for k in post.LOAD_COLS) for n in range(d["time"].size)]
        if garble == name:
            rows[5] = rows[5].replace("e", "x", 1)
        (folder / name).write_text("\n".join(rows) + "\n")


def test_main_prints_the_load_figures(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["load"]) == 0
    got = post.spice.parse_figures(capsys.readouterr().out)
    assert got["i_source_na"] == pytest.approx(5.0, rel=1e-5)
    assert got["i_sink_na"] == pytest.approx(20.0, rel=1e-5)
    assert got["rout_kohm"] == pytest.approx(51.713)


@pytest.mark.parametrize("name", ["load_source.txt", "load_sink.txt", "load_sink_2x.txt"])
def test_main_refuses_a_garbled_file(tmp_path, monkeypatch, capsys, name):
    write_run(tmp_path, garble=name)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["load"]) == 1
    assert "no figure" in capsys.readouterr().out


@pytest.mark.parametrize("name", ["load_source.txt", "load_sink.txt", "load_source_2x.txt", "load_sink_2x.txt",
                                  "run.log"])
def test_main_refuses_a_missing_file(tmp_path, monkeypatch, capsys, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["load"]) == 1


def test_main_fails_when_a_way_has_no_figure(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    d = ramp(linear(1.0, +1), "sink")           # never leaves the band
    rows = ["time i(vam) v(vref) v(xdut.vc) v(xdut.vr)"]
    rows += [" ".join(f"{d[k][n]:.10e}" for k in post.LOAD_COLS) for n in range(d["time"].size)]
    (tmp_path / "load_sink.txt").write_text("\n".join(rows) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["load"]) == 1
    out = capsys.readouterr().out
    assert "i_source_na = 5" in out and "i_sink_na =" not in out
    assert out.strip().splitlines()[-1].startswith("# load: no figure i_sink_na")


# make load: the runs' lines, the pin table's limits (the worst corner and temperature), the re-runs' load ---------

def run_line(corner, fast, temp, src, snk, rout=51.7):
    return (f"load {corner} fast={fast:.1f} temp={temp:.1f}: vdd_op=1.8, mode_op={1.8 * fast:g}, "
            f"vref_op=0.26, i_source_na={src:g}, i_sink_na={snk:g}, rout_kohm={rout:g}")


def grid_text(values, skip=None, extra=()):
    """values(corner, fast, temp) -> (src, snk); every run of make load's grid, in signoff's order."""
    lines = ["Not a sign-off.", "== some other line"]
    for c in post.LOAD_CORNERS:
        for fast in (0, 1):
            for t in post.LOAD_TEMPS:
                if (c, fast, t) != skip:
                    lines.append(run_line(c, fast, t, *values(c, fast, t)))
    return "\n".join(lines + list(extra)) + "\n"


def test_runs_are_read_with_corner_mode_and_temperature():
    runs = post.load_runs(grid_text(lambda c, f, t: (1 + t, 2 + t)))
    assert len(runs) == 12
    r = [x for x in runs if (x["corner"], x["fast"], x["temp"]) == ("ss", True, 70.0)]
    assert len(r) == 1 and r[0]["figures"] == {"i_source_na": 71.0, "i_sink_na": 72.0, "rout_kohm": 51.7}


@pytest.mark.parametrize("order", [+1, -1])
def test_worst_is_the_smallest_with_its_corner_and_temperature(order):
    # every figure distinct; the smallest of each sits at a different run, in both orders of the values
    base = {("tt", 0.0): 30, ("tt", 70.0): 40, ("ss", 0.0): 10, ("ss", 70.0): 50, ("ff", 0.0): 60, ("ff", 70.0): 20}

    def values(c, f, t):
        v = base[(c, t)] * order + (100 if order < 0 else 0)     # order -1: the largest become the smallest
        return (v + 1000 * f, v + 0.5 + 2000 * f)
    w = post.load_worst(post.load_runs(grid_text(values)))
    if order > 0:
        assert w[("slow", "source")] == (10, "ss", 0.0)
        assert w[("slow", "sink")] == (10.5, "ss", 0.0)
        assert w[("fast", "source")] == (1010, "ss", 0.0)
        assert w[("fast", "sink")] == (2010.5, "ss", 0.0)
    else:
        assert w[("slow", "source")] == (40, "ff", 0.0)
        assert w[("fast", "sink")] == (2040.5, "ff", 0.0)


def test_worst_keeps_source_and_sink_apart():
    # source smallest at ff 70 C, sink smallest at ss 0 C; then the two swapped
    def values(c, f, t):
        return (1 if (c, t) == ("ff", 70.0) else 5, 2 if (c, t) == ("ss", 0.0) else 9)
    w = post.load_worst(post.load_runs(grid_text(values)))
    assert w[("slow", "source")] == (1, "ff", 70.0) and w[("slow", "sink")] == (2, "ss", 0.0)
    w = post.load_worst(post.load_runs(grid_text(lambda c, f, t: values(c, f, t)[::-1])))
    assert w[("slow", "source")] == (2, "ss", 0.0) and w[("slow", "sink")] == (1, "ff", 70.0)


def test_worst_refuses_a_missing_run():
    with pytest.raises(post.PostError, match="0 runs at ff 70 C fast"):
        post.load_worst(post.load_runs(grid_text(lambda c, f, t: (5, 9), skip=("ff", 1, 70.0))))


def test_worst_refuses_a_doubled_run():
    text = grid_text(lambda c, f, t: (5, 9), extra=[run_line("tt", 0, 0.0, 1, 1)])
    with pytest.raises(post.PostError, match="2 runs"):
        post.load_worst(post.load_runs(text))


def test_worst_refuses_a_run_whose_post_failed():
    failed = "load ss fast=0.0 temp=0.0: the post of bench load exited with 1: # load: no figure i_sink_na: never"
    text = grid_text(lambda c, f, t: (5, 9), skip=("ss", 0, 0.0), extra=[failed])
    with pytest.raises(post.PostError, match="no i_source_na at ss 0 C slow"):
        post.load_worst(post.load_runs(text))


def test_worst_refuses_a_run_with_one_way_missing():
    line = "load ss fast=1.0 temp=70.0: vref_op=0.26, i_source_na=600, rout_kohm=0.54"
    text = grid_text(lambda c, f, t: (5, 9), skip=("ss", 1, 70.0), extra=[line])
    with pytest.raises(post.PostError, match="no i_sink_na at ss 70 C fast"):
        post.load_worst(post.load_runs(text))


@pytest.mark.parametrize("bad", ["i_source_na=5x", "i_source_na=-5", "i_source_na=nan"])
def test_worst_refuses_a_garbled_figure(bad):
    line = run_line("tt", 1, 0.0, 5, 9).replace("i_source_na=5", bad)
    text = grid_text(lambda c, f, t: (5, 9), skip=("tt", 1, 0.0), extra=[line])
    with pytest.raises(post.PostError):
        post.load_worst(post.load_runs(text))


def test_runs_refuse_a_line_without_its_mode():
    with pytest.raises(post.PostError, match="no mode"):
        post.load_runs("load tt temp=0.0: i_source_na=5, i_sink_na=9, rout_kohm=1\n")


def test_table_names_the_worst(monkeypatch, capsys):
    text = grid_text(lambda c, f, t: (0.5 if (c, f, t) == ("ss", 0, 0.0) else 3 + 1000 * f, 9 + 1000 * f))
    tab = post.load_table(text)
    assert "| slow | source | 0.5 | ss, 0 C |" in tab
    assert "| fast | source | 1003 | tt, 0 C |" in tab


@pytest.mark.parametrize("way,sign", [("source", 1), ("sink", -1)])
def test_iload_for_the_re_runs_is_that_run_limit_with_its_sign(monkeypatch, capsys, way, sign):
    text = grid_text(lambda c, f, t: (600 + t if (c, f) == ("ss", 1) else 1, 1400 + t if (c, f) == ("ss", 1) else 2))
    monkeypatch.setattr("sys.stdin", __import__("io").StringIO(text))
    assert post.main(["load_iload", "ss", "70", "1", way]) == 0
    want = (670e-9 if way == "source" else 1470e-9) * sign
    assert float(capsys.readouterr().out) == pytest.approx(want, rel=1e-6)


def test_iload_refuses_a_missing_figure(monkeypatch, capsys):
    text = grid_text(lambda c, f, t: (5, 9), skip=("ss", 1, 0.0))
    monkeypatch.setattr("sys.stdin", __import__("io").StringIO(text))
    assert post.main(["load_iload", "ss", "0", "1", "sink"]) == 1
    assert capsys.readouterr().out == ""
