"""A B3 tone run repeated at another step cap after a timestep collapse (sizing.BENCH_RETRIES)
gives figures within the bench cap's accuracy: on committed samples of the short form at the CI
corners run at the bench's cap (10 ns) and at each retry cap (tests/cases/biquad/retry/, written by
tests/cases/biquad/samples.py; runs.yaml names each run), THD within 1 dB and the amplitude within
0.1 % of the 10 ns run's. The rule is held to planted cases just past each term, either side."""
from pathlib import Path

import pytest
import yaml

from oxstep import tone
from oxstep.netlist import load_sizing

CASES = Path(__file__).resolve().parent / "cases" / "biquad" / "retry"
THD_DB, AMP_REL = 1.0, 0.001


def retry_agrees(retried, base):
    bad = []
    if abs(retried["thd_db"] - base["thd_db"]) > THD_DB:
        bad.append(f"THD {retried['thd_db']:.2f} vs {base['thd_db']:.2f} dB")
    if abs(retried["a1"] / base["a1"] - 1) > AMP_REL:
        bad.append(f"amplitude {retried['a1']:.6g} vs {base['a1']:.6g}")
    return bad


def _window(name, ctx):
    x = tone.read_sample_file(CASES / f"{name}.txt")["v2"]
    i0, n = ctx["n_settle"], ctx["n_window"]
    return tone.tone_figures(x[i0:i0 + n], ctx["periods"], min_periods=ctx["periods"])


def _cases():
    runs = yaml.safe_load((CASES / "runs.yaml").read_text())
    sz = load_sizing("biquad")
    base_cap = sz.TRAN_MAX_STEP_NS
    caps = [r["tmax_ns"] for r in sz.BENCH_RETRIES["thd"]]
    corners = sorted({m["corner"] for m in runs.values()})
    return runs, [(c, cap) for c in corners for cap in caps], base_cap


RUNS, CASES_LIST, BASE_CAP = _cases()


def test_every_retry_cap_has_samples():
    sz = load_sizing("biquad")
    caps = {r["tmax_ns"] for r in sz.BENCH_RETRIES["thd"]}
    for corner in {m["corner"] for m in RUNS.values()}:
        have = {m["tmax_ns"] for m in RUNS.values() if m["corner"] == corner}
        assert caps | {BASE_CAP} <= have, f"{corner}: samples at {sorted(have)} ns"


@pytest.mark.parametrize("corner,cap", CASES_LIST, ids=lambda x: str(x))
def test_retry_figures_within_the_bench_caps_accuracy(corner, cap):
    ctx = load_sizing("biquad").bench_context("short")
    for name in (f"{corner}_{cap:g}ns", f"{corner}_{BASE_CAP:g}ns"):
        meta = RUNS[name]
        assert (meta["settle_clocks"], meta["window_samples"]) == (ctx["n_settle"], ctx["n_window"])
    got = retry_agrees(_window(f"{corner}_{cap:g}ns", ctx), _window(f"{corner}_{BASE_CAP:g}ns", ctx))
    assert got == []


@pytest.mark.parametrize("dthd,amp,agrees", [
    (1.01, 1.0, False), (0.99, 1.0, True), (-1.01, 1.0, False), (-0.99, 1.0, True),
    (0.0, 1.00101, False), (0.0, 1.00099, True), (0.0, 0.99899, False), (0.0, 0.99901, True)])
def test_rule_just_past_either_side(dthd, amp, agrees):
    base = {"thd_db": -90.0, "a1": 0.4}
    assert (retry_agrees({"thd_db": -90.0 + dthd, "a1": 0.4 * amp}, base) == []) is agrees
