"""oxstep/measure.py on synthetic waveforms with known answers; reductions on unequal inputs in both
orders; garbled and short inputs fail."""
import math

import numpy as np
import pytest

from oxstep import measure
from oxstep.measure import MeasureError


# ---------------------------------------------------------------- reductions
@pytest.mark.parametrize("vals", [[71.0, 95.0], [95.0, 71.0]])
def test_largest_is_max_in_both_orders(vals):
    assert measure.largest(vals) == 95.0


@pytest.mark.parametrize("vals", [[18.0, 25.0], [25.0, 18.0]])
def test_smallest_is_min_in_both_orders(vals):
    assert measure.smallest(vals) == 18.0


@pytest.mark.parametrize("fn", [measure.largest, measure.smallest])
@pytest.mark.parametrize("vals", [[], [1.0, float("nan")], [float("inf")]])
def test_reductions_refuse_bad_input(fn, vals):
    with pytest.raises(MeasureError):
        fn(vals)


# ---------------------------------------------------------------- gain and swing
def test_gain_at_zero_known_slope():
    vin = np.linspace(-1e-3, 1e-3, 401)
    vout = 1500.0 * vin + 2e-3
    assert measure.gain_at_zero(vin, vout) == pytest.approx(20 * math.log10(1500), abs=1e-6)


def test_gain_at_zero_inverting_gives_magnitude():
    vin = np.linspace(-1e-3, 1e-3, 401)
    assert measure.gain_at_zero(vin, -800 * vin) == pytest.approx(20 * math.log10(800), abs=1e-6)


def test_gain_at_zero_needs_points_near_zero():
    vin = np.linspace(-1e-3, 1e-3, 11)
    with pytest.raises(MeasureError):
        measure.gain_at_zero(vin, 1e6 * vin)   # only one point within 20 mV of zero


def _gain_profile(v, pos_edge, neg_edge, a0=66.0):
    # gain flat at a0, falling 6 dB exactly at the given edges (linear in dB beyond 70 % of them)
    g = np.full_like(v, a0)
    for i, x in enumerate(v):
        e = pos_edge if x >= 0 else -neg_edge
        k = abs(x) / abs(e)
        if k > 0.7:
            g[i] = a0 - 6.0 * (k - 0.7) / 0.3
    return g


@pytest.mark.parametrize("pos,neg", [(0.55, -0.62), (0.62, -0.55)])
def test_swing_takes_the_smaller_edge_in_both_orders(pos, neg):
    v = np.linspace(-0.8, 0.8, 161)
    g = _gain_profile(v, pos, neg)
    assert measure.swing_from_points(v, g) == pytest.approx(0.55, abs=2e-3)
    # unsorted input gives the same
    idx = np.random.default_rng(1).permutation(len(v))
    assert measure.swing_from_points(v[idx], g[idx]) == pytest.approx(0.55, abs=2e-3)


def test_swing_unbounded_data_fails():
    v = np.linspace(-0.3, 0.3, 13)
    with pytest.raises(MeasureError):
        measure.swing_from_points(v, np.full_like(v, 60.0))


def test_swing_from_sweep_tanh():
    # vout = V tanh(A vin / V): incremental gain A/cosh^2; falls to half at tanh = 1/sqrt(2)
    a, vm = 1000.0, 0.7
    vin = np.linspace(-3e-3, 3e-3, 1201)
    vout = vm * np.tanh(a * vin / vm)
    expect = vm / math.sqrt(2)
    assert measure.swing_from_sweep(vin, vout) == pytest.approx(expect, rel=0.02)


# ---------------------------------------------------------------- step response
def _first_order(t, t0, tau, v0, v1):
    return np.where(t < t0, v0, v1 + (v0 - v1) * np.exp(-(t - t0) / tau))


def test_settling_time_first_order():
    t = np.linspace(0, 1e-6, 20001)
    tau = 20e-9
    v = _first_order(t, 100e-9, tau, 0.0, 0.4)
    ts, step = measure.settling_time(t, v, 100e-9, 1e-6, 1e-3, 100e-9)
    assert step == pytest.approx(0.4, rel=1e-4)
    assert ts == pytest.approx(tau * math.log(1000), rel=0.01)


def test_settling_time_down_step_same_as_up():
    t = np.linspace(0, 1e-6, 20001)
    v = _first_order(t, 100e-9, 20e-9, 0.4, 0.0)
    ts, step = measure.settling_time(t, v, 100e-9, 1e-6, 1e-3, 100e-9)
    assert step < 0 and ts == pytest.approx(20e-9 * math.log(1000), rel=0.01)


def test_settling_not_settled_in_window_fails():
    t = np.linspace(0, 1e-6, 2001)
    v = 0.4 * t / 1e-6      # still ramping at the end
    with pytest.raises(MeasureError):
        measure.settling_time(t, v, 0.0, 1e-6, 1e-3, 50e-9)


def test_slew_rate_of_a_ramp():
    t = np.linspace(0, 200e-9, 4001)
    v = np.clip((t - 10e-9) * 20e6, 0, 0.4)          # 20 V/us, 20 ns long
    assert measure.slew_rate(t, v, 0, 150e-9, 4e-9) == pytest.approx(20e6, rel=0.01)
    assert measure.slew_rate(t, -v, 0, 150e-9, 4e-9) == pytest.approx(20e6, rel=0.01)


TONES = [8e6, 16e6, 32e6, 64e6]


def _two_pole(f, a0=1400.0, fu=36e6, fp2=150e6):
    """A(jw) = a0 / ((1 + jw/wp1)(1 + jw/wp2)) with wp1 = 2 pi fu / a0."""
    w = 2 * math.pi * np.asarray(f)
    return a0 / ((1 + 1j * w * a0 / (2 * math.pi * fu)) * (1 + 1j * w / (2 * math.pi * fp2)))


def _tone_run(gain_fn=_two_pole, amp=1e-3, drift=0.02, t_end=500e-9, n=10001):
    """Input and output of a multi-tone transient through gain_fn, with a slow output drift."""
    t = np.linspace(0, t_end, n)
    vin = sum(amp * np.sin(2 * math.pi * f * t) for f in TONES)
    vout = drift * (t / t_end) ** 2 + 0.001
    for f in TONES:
        g = complex(gain_fn(f))
        vout = vout + amp * abs(g) * np.sin(2 * math.pi * f * t + np.angle(g))
    return t, vin, vout


def test_tone_gains_recover_a_known_transfer():
    t, vin, vout = _tone_run()
    g = measure.tone_gains(t, vin, vout, TONES, 250e-9, 500e-9)
    assert np.allclose(g, _two_pole(np.array(TONES)), rtol=1e-4)


def _exact_crossing(level, lo=1e6, hi=1e9):
    """f where |_two_pole(f)| = level, by bisection on the closed form."""
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if abs(_two_pole(mid)) > level else (lo, mid)
    return lo, 180 + math.degrees(np.angle(_two_pole(lo)))


@pytest.mark.parametrize("level", [1.0, 1 / 0.42])
def test_gain_crossing_of_a_two_pole_loop(level):
    """Crossing and phase margin of the synthetic loop against the closed form, within 1.5 % and
    1 deg (interpolation between octave-spaced tones); a factor of 2 is far outside."""
    t, vin, vout = _tone_run()
    g = measure.tone_gains(t, vin, vout, TONES, 250e-9, 500e-9)
    f, pm = measure.gain_crossing(TONES, g, level)
    fx, pmx = _exact_crossing(level)
    assert f == pytest.approx(fx, rel=0.015)
    assert pm == pytest.approx(pmx, abs=1.0)


def test_gain_crossing_outside_the_tones_fails():
    g = _two_pole(np.array(TONES))
    with pytest.raises(MeasureError, match="does not fall through"):
        measure.gain_crossing(TONES, g, 10.0)           # above the gain at the lowest tone
    with pytest.raises(MeasureError, match="does not fall through"):
        measure.gain_crossing(TONES, g, 0.1)            # below the gain at the highest tone
    with pytest.raises(MeasureError):
        measure.gain_crossing(TONES[::-1], g[::-1], 1.0)  # frequencies must rise


def test_tone_window_not_a_whole_number_of_periods_fails():
    t, vin, vout = _tone_run()
    with pytest.raises(MeasureError, match="whole number"):
        measure.tone_gains(t, vin, vout, TONES, 250e-9, 490e-9)


def test_tone_missing_from_the_input_fails():
    t, vin, vout = _tone_run()
    vin = vin - 1e-3 * np.sin(2 * math.pi * TONES[1] * t)
    with pytest.raises(MeasureError, match="no input tone"):
        measure.tone_gains(t, vin, vout, TONES, 250e-9, 500e-9)


def test_tone_samples_too_sparse_fail():
    t, vin, vout = _tone_run(n=101)
    with pytest.raises(MeasureError):
        measure.tone_gains(t, vin, vout, TONES, 250e-9, 500e-9)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_named_worst_cases_in_both_orders(order):
    vals = {"a": 1.0, "b": 2.0}
    named = {k: vals[k] for k in order}
    assert measure.smallest_of(named) == ("a", 1.0)
    assert measure.largest_of(named) == ("b", 2.0)
    with pytest.raises(MeasureError):
        measure.smallest_of({})
    with pytest.raises(MeasureError):
        measure.largest_of({"a": math.nan})


# ---------------------------------------------------------------- common mode
def test_max_abs_dev_takes_both_signs():
    t = np.linspace(0, 1, 11)
    v = 0.6 + np.array([0, 0, 0, 0, 0, 0.003, -0.008, 0.002, 0, 0, 0])
    assert measure.max_abs_dev(t, v, 0.6, 0.4, 1.0) == pytest.approx(0.008)
    assert measure.max_abs_dev(t, 1.2 - v, 0.6, 0.4, 1.0) == pytest.approx(0.008)


def test_settle_of_samples_of_a_geometric_decay():
    times = np.arange(20) * 625e-9
    samples = 0.6 + 0.05 * 0.6 ** np.arange(20)
    ts = measure.settle_of_samples(times, samples, 1e-3)
    # 0.05 * 0.6^n < 1e-3 (relative to the last sample) first at n = 8
    assert ts == pytest.approx(times[8])


def test_settle_of_samples_unsettled_fails():
    times = np.arange(10) * 1.0
    with pytest.raises(MeasureError):
        measure.settle_of_samples(times, np.arange(10) * 0.01, 1e-3)


# ---------------------------------------------------------------- files
def test_load_wrdata_reads_and_refuses_garbled(tmp_path):
    p = tmp_path / "x.dat"
    p.write_text(" time vod vocm\n 0 0.1 0.6\n 1e-9 0.2 0.6\n")
    d = measure.load_wrdata(p, ["vod", "vocm"])
    assert list(d["vod"]) == [0.1, 0.2]
    p.write_text(" time vod vocm\n 0 0.1 0.6\n 1e-9 garbage 0.6\n")
    with pytest.raises(MeasureError):
        measure.load_wrdata(p, ["vod", "vocm"])
    p.write_text(" time vod\n 0 0.1\n 1e-9 0.2\n")
    with pytest.raises(MeasureError):
        measure.load_wrdata(p, ["vod", "vocm"])
    with pytest.raises(MeasureError):
        measure.load_wrdata(tmp_path / "missing.dat", ["vod"])


def _last_inside(target, tol, toward):
    """The float farthest from target, on the side of toward, still within tol of it."""
    v = target + (tol if toward > 0 else -tol)
    while abs(v - target) > tol:
        v = math.nextafter(v, target)
    while abs(math.nextafter(v, toward) - target) <= tol:
        v = math.nextafter(v, toward)
    return v


@pytest.mark.parametrize("toward", [math.inf, -math.inf])
def test_held_level_just_past_its_tolerance_on_each_side(toward):
    """An operating point's output common mode held at vcm 0.6 V within 20 mV (the OTA benches'
    op_cm_tol_v): at the bound it passes, one float past it on either side fails."""
    edge = _last_inside(0.6, 0.02, toward)
    assert abs(edge - (0.6 + (0.02 if toward > 0 else -0.02))) < 1e-15
    assert measure.held_at("vocm", edge, 0.6, 0.02) == edge
    with pytest.raises(MeasureError, match="not within"):
        measure.held_at("vocm", math.nextafter(edge, toward), 0.6, 0.02)


@pytest.mark.parametrize("bad", [math.nan, math.inf, None, "0.6"])
def test_held_level_not_a_number_fails(bad):
    with pytest.raises(MeasureError):
        measure.held_at("vocm", bad, 0.6, 0.02)
