"""The production trim procedure on synthetic readings with known answers."""

import math

import numpy as np
import pytest

from recava.trim import WRITE_WAIT_S, TrimError, code_bits, dc_readings, pick_code

V0 = 0.28


def T(cold, hot, t=WRITE_WAIT_S):
    """A code's timed readings: each (volts, seconds from the code's write to the reading)."""
    return ((cold, t), (hot, t))


def readings_from_slopes(slopes_uv, t=WRITE_WAIT_S):
    """{code: timed readings} for given slopes in uV/C, centred on V0 at 35 C, each read t after its write."""
    return {c: T(V0 - 35e-6 * s, V0 + 35e-6 * s, t) for c, s in enumerate(slopes_uv)}


def log_law(zero_code):
    """A threshold-difference slope: proportional to ln(N / N*), N = 24 + 2 code."""
    n = 24 + 2 * np.arange(32)
    n_star = 24 + 2 * zero_code
    return 90.0 * np.log(n / n_star)


def test_known_code_on_a_log_law():
    r = pick_code(readings_from_slopes(log_law(12.3)))
    assert r.code == 12
    assert r.bracketed
    assert r.ideal_code == pytest.approx(12.3, abs=0.02)


def test_next_code_when_the_zero_is_past_the_middle():
    r = pick_code(readings_from_slopes(log_law(12.7)))
    assert r.code == 13


@pytest.mark.parametrize("pair,expected", [((-1.0, 0.5), 13), ((-0.5, 1.0), 12)])
def test_unequal_candidates_in_both_orders(pair, expected):
    s = [-50.0] * 12 + list(pair) + [50.0] * 18
    assert pick_code(readings_from_slopes(s)).code == expected


def test_tie_takes_the_lower_code():
    s = [-50.0] * 12 + [-1.0, 1.0] + [50.0] * 18
    assert pick_code(readings_from_slopes(s)).code == 12


def test_slope_sign_follows_the_temperature_order():
    # the output rises with temperature at the picked code: positive slope; swapping the pair flips it
    s = [-50.0] * 20 + [2.0] + [50.0] * 11
    rd = readings_from_slopes(s)
    r = pick_code(rd)
    assert r.code == 20 and r.slope_uv_per_c == pytest.approx(2.0, rel=1e-6)
    swapped = {c: (hot, cold) for c, (cold, hot) in rd.items()}
    r2 = pick_code(swapped)
    assert r2.code == 20 and r2.slope_uv_per_c == pytest.approx(-2.0, rel=1e-6)


def test_unbracketed_range_is_reported():
    r = pick_code(readings_from_slopes([10.0 + c for c in range(32)]))
    assert r.code == 0 and not r.bracketed and math.isnan(r.ideal_code)


def test_code_bits_lsb_first():
    assert code_bits(16) == [0, 0, 0, 0, 1]
    assert code_bits(1) == [1, 0, 0, 0, 0]
    assert code_bits(31) == [1, 1, 1, 1, 1]
    for bad in (-1, 32, 1.0, True, "3"):
        with pytest.raises(TrimError):
            code_bits(bad)


def good():
    return readings_from_slopes(log_law(12.3))


@pytest.mark.parametrize("mutate,words", [
    (lambda r: {}, "no readings"),
    (lambda r: {k: v for k, v in r.items() if k != 7}, "missing readings for codes [7]"),
    (lambda r: {**r, 32: T(0.28, 0.28)}, "outside 0..31"),
    (lambda r: {**r, 5: T(float("nan"), 0.28)}, "not finite"),
    (lambda r: {**r, 5: T(0.28, float("inf"))}, "not finite"),
    (lambda r: {**r, 5: T("0.28x", 0.28)}, "not a pair (volts, seconds"),
    (lambda r: {**r, 5: (T(0.28, 0.28)[0],)}, "not a pair of timed readings"),
    (lambda r: {**r, 5: "0.28 0.29"}, "not a pair of timed readings"),
    (lambda r: {**r, 5: (0.28, 0.28)}, "not a pair (volts, seconds"),    # a reading without its time
    (lambda r: {**r, 5: T(280.0, 281.0)}, "outside"),          # millivolts where volts are expected
    (lambda r: {**r, 5: T(0.0, 0.28)}, "outside"),
    (lambda r: {**{k: v for k, v in r.items() if k != 5}, "5": T(0.28, 0.28)}, "not an integer"),
    (lambda r: {**r, 5: T(0.28, 0.28, float("nan"))}, "time after the write is nan"),
    (lambda r: {**r, 5: T(0.28, 0.28, -1e-3)}, "time after the write is -0.001"),
])
def test_bad_input_raises(mutate, words):
    with pytest.raises(TrimError) as e:
        pick_code(mutate(good()))
    assert words in str(e.value)


def test_schematic_netlist_swaps_only_the_core():
    from recava.bench_trim import schematic_netlist
    cells = ("* The cells\n* recava_core, extracted by Magic\n.subckt recava_core a b\nX0 a b c\nC0 a b 1f\n.ends recava_core\n"
             ".subckt recava_buf a b\nX1 a b\n.ends recava_buf\n")
    sch = "** sch_path: x\n.subckt recava_core a b\nXM1 a b\n.ends\n"
    out = schematic_netlist(cells, sch)
    assert "XM1 a b" in out and "X0 a b c" not in out and "C0" not in out
    assert "extracted" not in out and ".subckt recava_buf a b\nX1 a b\n.ends recava_buf" in out


def test_schematic_netlist_refuses_a_missing_core():
    import pytest
    from recava.bench_trim import schematic_netlist
    from recava.spice import SpiceError
    with pytest.raises(SpiceError):
        schematic_netlist(".subckt recava_buf a\n.ends\n", ".subckt recava_core a\n.ends\n")


EXTRACTED = ("* recava_core, extracted by Magic\n.subckt recava_core vc x vss\n"
             "X0 vc vc x vc sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5\n"
             "X1 x vc vc vc sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5\n"
             "X2 vc vc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=5\n"
             "X5 x vc x vc sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5\nX6 por vc vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5\n"
             "C0 vc vss 1f\n.ends recava_core\n"
             ".subckt recava_buf a b\nX9 a b sky130_fd_pr__nfet_01v8_lvt w=1 l=1\n.ends recava_buf\n")


def _sch(sa1="1.08", sb1="1.87", sa2="1.08", sb2="1.87"):
    return (".subckt recava_core vc x vss\n"
            f"XM1_0 x vc vc vc sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 ad='0.58'\n+ sa={sa1} sb={sb1} sd=0 m=1\n"
            f"XM1_1 x vc vc vc sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1\n+ sa={sa2} sb={sb2} sd=0 m=1\n"
            "XM1D_0 x s0 x s0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1\n+ sa=2.66 sb=0.29 sd=0 m=1\n"
            "XMK por vc vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 sa=0 sb=0\n"
            "XM2 vc vc vss vss sky130_fd_pr__nfet_g5v0d10v5 L=5 W=15 sa=0 sb=0\n.ends\n")


def test_stressed_netlist_puts_the_drawn_stress_on_the_core_units_only():
    from recava.bench_trim import stressed_netlist
    out, sab = stressed_netlist(EXTRACTED, _sch())
    assert sab == (1.08, 1.87)
    assert "X5 x vc x vc sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5\n" in out       # a dummy: both ends on x
    assert "X6 por vc vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5\n" in out  # MK: no end on x
    assert out.count("sa=1.08 sb=1.87 sd=0") == 2
    assert "X2 vc vc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=5\n" in out
    assert "X9 a b sky130_fd_pr__nfet_01v8_lvt w=1 l=1\n" in out      # the buffer's lvt device is not the core's


@pytest.mark.parametrize("sch, cells", [
    (_sch(sa2="0.29"), EXTRACTED),                  # units that disagree (the mirror (1.87, 1.08) would agree)
    (_sch("0", "0", "0", "0"), EXTRACTED),          # no drawn stress in the schematic
    (_sch(), EXTRACTED.replace("nfet_01v8_lvt ad", "nfet_01v8 ad")),     # no lvt device in the core
    (_sch(), EXTRACTED.replace("w=4 l=0.5\n", "w=4 l=0.5 sa=1 sb=1\n")),  # already stressed
    (_sch(), ".subckt recava_buf a\n.ends\n"),      # no core
])
def test_stressed_netlist_refuses(sch, cells):
    from recava.bench_trim import stressed_netlist
    from recava.spice import SpiceError
    with pytest.raises(SpiceError):
        stressed_netlist(cells, sch)


def test_stressed_netlist_takes_a_mirrored_unit_as_the_same_stress():
    from recava.bench_trim import stressed_netlist
    out, sab = stressed_netlist(EXTRACTED, _sch(sa2="1.87", sb2="1.08"))
    assert sab == (1.08, 1.87) and out.count("sa=1.08 sb=1.87 sd=0") == 2


def test_a_reading_before_the_wait_is_refused():
    # design review G1: a reading taken sooner than the procedure's wait after its write is refused with the reason
    r = good()
    early = {**r, 9: ((r[9][0][0], 0.5 * WRITE_WAIT_S), r[9][1])}
    with pytest.raises(TrimError) as e:
        pick_code(early)
    assert "code 9: the 0 C reading was taken" in str(e.value)
    assert "the procedure waits 45 ms after each write" in str(e.value)
    late = {**r, 20: (r[20][0], (r[20][1][0], 0.999 * WRITE_WAIT_S))}
    with pytest.raises(TrimError, match="code 20: the 70 C reading was taken"):
        pick_code(late)
    # at the wait exactly, and long after it, the readings are taken
    assert pick_code(readings_from_slopes(log_law(12.3), t=WRITE_WAIT_S)).code == 12
    assert pick_code(readings_from_slopes(log_law(12.3), t=10.0)).code == 12


def test_operating_points_are_settled_readings():
    dc = {c: (V0 - 35e-6 * s, V0 + 35e-6 * s) for c, s in enumerate(log_law(12.3))}
    assert pick_code(dc_readings(dc)).code == 12
    with pytest.raises(TrimError, match="not a pair of timed readings"):
        pick_code(dc_readings({**dc, 3: (0.28,)}))
