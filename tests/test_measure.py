"""Measurements printed by the benches, on signals with known answers."""

import numpy as np
import pytest

from recava import measure
from recava.measure import MeasureError

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_box_tc_known_value():
    temps = np.arange(0, 71, 5.0)
    v = 0.300 + 1e-6 * (temps - 35) ** 2          # a parabola sampled at 5 C: 1225 uV span
    # V(27) interpolated between 25 C (100 uV) and 30 C (25 uV): 0.300070
    expected = 1225e-6 / (0.300070 * 70) * 1e6
    assert measure.box_tc_ppm(temps, v) == pytest.approx(expected, rel=1e-6)


def test_box_tc_uses_27c_not_the_mean_or_ends():
    temps = np.array([0.0, 27.0, 70.0])
    v = np.array([0.2, 0.4, 0.3])
    assert measure.box_tc_ppm(temps, v) == pytest.approx(0.2 / (0.4 * 70) * 1e6)


@pytest.mark.parametrize("temps,v", [
    ([0, 70], [0.3]),
    ([0], [0.3]),
    ([70, 0], [0.3, 0.31]),
    ([0, 70], [0.3, np.nan]),
    ([30, 70], [0.3, 0.31]),          # 27 C outside the sweep
    ([0, 70], [-0.3, -0.31]),
])
def test_box_tc_bad_input(temps, v):
    with pytest.raises(MeasureError):
        measure.box_tc_ppm(temps, v)


def test_line_regulation_known_value_and_order():
    # 3 mV over 0.36 V at 0.3 V: 2.7778 %/V, whichever way the output moves
    assert measure.line_reg_pct_per_v(0.2985, 0.3015, 0.300) == pytest.approx(2.77778, rel=1e-5)
    assert measure.line_reg_pct_per_v(0.3015, 0.2985, 0.300) == pytest.approx(2.77778, rel=1e-5)
    assert measure.line_reg_pct_per_v(0.2985, 0.3015, 0.150) == pytest.approx(5.55556, rel=1e-5)


@pytest.mark.parametrize("args", [(0.3, np.nan, 0.3), (0.3, 0.3, 0.0), (0.3, 0.3, 0.3, -0.36)])
def test_line_regulation_bad_input(args):
    with pytest.raises(MeasureError):
        measure.line_reg_pct_per_v(*args)


def exp_settle(tau=1e-3, t_end=40e-3, from_above=True):
    t = np.linspace(0, t_end, 40001)
    final = 0.3
    v = final * (1 + (0.5 if from_above else -0.5) * np.exp(-t / tau))
    return t, v


@pytest.mark.parametrize("from_above", [True, False])
def test_settle_time_of_an_exponential(from_above):
    # 0.5 * exp(-t/tau) = 0.01  ->  t = tau * ln(50)
    t, v = exp_settle(from_above=from_above)
    assert measure.settle_time(t, v, 0.01) == pytest.approx(1e-3 * np.log(50), rel=1e-3)
    assert measure.settle_time(t, v, 0.01, t_from=1e-3) == pytest.approx(1e-3 * (np.log(50) - 1), rel=1e-3)


def test_settle_time_takes_the_last_excursion():
    t, v = exp_settle()
    v = v.copy()
    v[(t > 20e-3) & (t < 21e-3)] *= 1.05            # a late bump outside the 1 % band
    assert measure.settle_time(t, v, 0.01) == pytest.approx(21e-3, abs=2e-6)


def test_settle_time_refuses_an_unsettled_record():
    t, v = exp_settle(tau=20e-3)
    with pytest.raises(MeasureError):
        measure.settle_time(t, v, 0.01)


def test_mean_over_last_weights_time():
    t = np.array([0.0, 8.0, 9.0, 10.0])
    y = np.array([0.0, 0.0, 1.0, 1.0])
    # last 20 %: t = 8..10, trapezoids 0.5 + 1.0 over 2
    assert measure.mean_over_last(t, y, 0.2) == pytest.approx(0.75)


def test_worst_deviation_and_at():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 1.0, 4.0])
    assert measure.at(t, v, 1.5) == pytest.approx(2.5)
    assert measure.worst_deviation(t, v, [0.5, 1.5], 1.0) == pytest.approx(1.5)
    assert measure.worst_deviation(t, v, [1.5, 0.5], 1.0) == pytest.approx(1.5)
    with pytest.raises(MeasureError):
        measure.at(t, v, 2.5)
    with pytest.raises(MeasureError):
        measure.worst_deviation(t, v, [], 1.0)


def test_wake_time():
    t = np.linspace(0, 300e-6, 3001)
    v = 0.3 + 5e-3 * np.exp(-t / 20e-6)         # within 0.5 mV of v(200 us) after about 20us*ln(10)
    w = measure.wake_time(t, v, 0.0, 200e-6, 0.5e-3)
    assert w == pytest.approx(20e-6 * np.log(10), rel=0.01)


def test_loop_margin_of_a_two_pole_loop():
    f = np.logspace(0, 8, 801)
    s = 2j * np.pi * f
    a0, p1, p2 = 1e4, 2 * np.pi * 100, 2 * np.pi * 2e6
    lg = a0 / ((1 + s / p1) * (1 + s / p2))
    mag = 20 * np.log10(np.abs(lg))
    ph = np.unwrap(np.angle(lg)) * 180 / np.pi
    pm, fu = measure.loop_margin(f, mag, ph)
    # unity near 1 MHz: |L| = 1 where f ~ 0.786 MHz, phase -90 - atan(f/2 MHz)
    k = np.argmin(np.abs(mag))
    assert fu == pytest.approx(f[k], rel=0.02)
    assert pm == pytest.approx(180 + ph[k], abs=0.5)
    assert 60 < pm < 75


def test_loop_margin_reads_a_rising_phase_as_a_negative_margin():
    """An unstable loop whose phase rises to +146 degrees at the crossing has -34 degrees of margin; it once read
    326 (design notes, item 32). A phase that starts a whole turn off reads the same."""
    f = np.logspace(0, 6, 61)
    mag = 40 - 20 * np.log10(f)                 # unity at 100 Hz
    ph = np.linspace(0, 438, 61)                # +146 at 100 Hz (f[20])
    pm, fu = measure.loop_margin(f, mag, ph)
    assert fu == pytest.approx(100, rel=0.01)
    assert pm == pytest.approx(-34, abs=0.5)
    pm2, _ = measure.loop_margin(f, mag, ph - 360)
    assert pm2 == pytest.approx(-34, abs=0.5)
    pm3, _ = measure.loop_margin(f, mag, -np.linspace(0, 240, 61))    # -80 at unity (f[20]): 100 degrees, unchanged
    assert pm3 == pytest.approx(100, abs=0.5)


def test_loop_margin_refuses_a_loop_below_unity():
    f = np.logspace(0, 3, 10)
    with pytest.raises(MeasureError):
        measure.loop_margin(f, -np.ones(10), np.zeros(10))
    with pytest.raises(MeasureError):
        measure.loop_margin(f, np.ones(10), np.zeros(10))


def test_read_wrdata_case_files():
    d = measure.read_wrdata(CASES / "wrdata_good.txt")
    assert list(d) == ["time", "v(vref)"]
    assert d["v(vref)"][1] == pytest.approx(0.28)
    for bad in ("wrdata_garbled.txt", "wrdata_short_row.txt", "missing.txt"):
        with pytest.raises(MeasureError):
            measure.read_wrdata(CASES / bad)


def test_integral_known_value_and_window():
    t = np.linspace(0, 1e-3, 1001)
    y = 2e-9 * np.ones_like(t)
    assert measure.integral(t, y, 0.2e-3, 0.7e-3) == pytest.approx(1e-12)
    assert measure.integral(t, t, 0.0, 1e-3) == pytest.approx(0.5e-6)
    for bad in ((0.7e-3, 0.2e-3), (-1e-6, 0.5e-3), (0.5e-3, 1.1e-3)):
        with pytest.raises(MeasureError):
            measure.integral(t, y, *bad)


def _law_slopes(n0=20, a=-30e-6, b=12e-6, weights=(1, 2, 4, 8, 16)):
    codes = np.arange(32)
    n = n0 + np.array([sum(w for k, w in enumerate(weights) if c >> k & 1) for c in codes], float)
    return a + b * np.log(n)


def test_trim_unit_weights_of_an_ideal_array():
    w = measure.trim_unit_weights(_law_slopes(), 20)
    assert w["step_b"] == pytest.approx(12e-6, rel=1e-9)
    assert w["lsb_units"] == pytest.approx(1, rel=1e-6)
    for k in range(5):
        assert w[f"bit{k}_units"] == pytest.approx(2 ** k, rel=1e-6)
        assert w[f"bit{k}_lsb"] == pytest.approx(2 ** k, rel=1e-6)


def test_trim_unit_weights_sees_a_light_bit_and_the_fixed_count():
    # group 1 drawn at 0.6 of its weight, bit 4 at 1.6 LSB too many: both read back within a few per cent
    w = measure.trim_unit_weights(_law_slopes(weights=(1, 1.2, 4, 8, 25.6)), 20)
    assert w["bit1_units"] == pytest.approx(1.2, rel=0.1)
    assert w["bit4_units"] == pytest.approx(25.6, rel=0.1)
    assert w["bit2_units"] == pytest.approx(4, rel=0.1)
    assert w["bit4_lsb"] == pytest.approx(25.6 / (39.8 / 31), rel=0.1)
    # a wrong fixed count is seen as wrong weights (a factor of 2 in n0)
    assert measure.trim_unit_weights(_law_slopes(), 40)["bit0_units"] == pytest.approx(2, rel=0.1)


@pytest.mark.parametrize("slopes, n0", [(np.zeros(31), 20), (np.full(32, np.nan), 20), (np.zeros(32), 20),
                                        (np.linspace(0, 1, 32), 0)])
def test_trim_unit_weights_bad_input(slopes, n0):
    with pytest.raises(MeasureError):
        measure.trim_unit_weights(slopes, n0)


def test_back_within():
    t = np.linspace(0, 10e-6, 10001)
    y = 1.0 - 0.02 * np.exp(-t / 1e-6)
    # 20 mV decaying with 1 us is within 0.5 mV after ln(40) us
    assert measure.back_within(t, y, 0.0, 10e-6, 1.0, 0.5e-3) == pytest.approx(np.log(40) * 1e-6, rel=1e-4)
    assert measure.back_within(t, y, 0.0, 10e-6, 1.0, 1e-3) == pytest.approx(np.log(20) * 1e-6, rel=1e-4)
    assert measure.back_within(t, 1.0 + 0 * t, 0.0, 10e-6, 1.0, 0.5e-3) == 0.0
    with pytest.raises(MeasureError):
        measure.back_within(t, y, 0.0, 2e-6, 1.0, 0.5e-3)        # still 2.7 mV out at the end
    with pytest.raises(MeasureError):
        measure.back_within(t, y, 0.0, 20e-6, 1.0, 0.5e-3)       # the window leaves the record
    with pytest.raises(MeasureError):
        measure.back_within(t, y, 0.0, 10e-6, 1.0, 0.0)
