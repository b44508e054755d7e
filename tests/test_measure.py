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


def test_prony_two_real_poles():
    t = np.linspace(0, 300e-9, 3001)
    s1, s2 = -1 / 20e-9, -1 / 3e-9
    e = 1.1 * np.exp(s1 * t) - 0.1 * np.exp(s2 * t)
    p = sorted(measure.prony2(t, e, 2e-9, 150e-9, 1e-9).real)
    assert p[0] == pytest.approx(s2, rel=0.02)
    assert p[1] == pytest.approx(s1, rel=0.01)


def test_loop_from_poles_recovers_a_two_pole_loop():
    beta, fu, fp2 = 0.42, 36e6, 150e6
    wu, wp2 = 2 * math.pi * fu, 2 * math.pi * fp2
    s = np.roots([1, wp2, beta * wu * wp2])       # closed-loop poles
    ugf, pm1, pmb = measure.loop_from_poles(s, beta)
    # crossover and phase margin at unity feedback of wu/(s(1+s/wp2))
    wc = wp2 * math.sqrt((-1 + math.sqrt(1 + 4 * (wu / wp2) ** 2)) / 2)
    assert abs(wu / (1j * wc * (1 + 1j * wc / wp2))) == pytest.approx(1.0)
    assert ugf == pytest.approx(wc / (2 * math.pi), rel=1e-6)
    assert ugf < fu
    assert pm1 == pytest.approx(90 - math.degrees(math.atan(wc / wp2)), abs=1e-6)
    assert pmb > pm1


def test_loop_from_poles_rejects_unstable():
    with pytest.raises(MeasureError):
        measure.loop_from_poles(np.array([1e6 + 0j, -2e8 + 0j]), 0.5)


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
