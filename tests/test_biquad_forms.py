"""B3's short form (CI: 4 output periods after 34 clocks) against its full form (make: the
specification's 16 periods after 92 clocks) at the three CI corners, on committed samples of the
project's own runs (tests/cases/biquad/forms/, written by tests/cases/biquad/samples.py; runs.yaml
names each run). Agreement: amplitude within 0.2 %, each harmonic that the full form puts above
-90 dBc within 10 %, THD within 1 dB or both below -80 dB. The agreement rule itself is held to
planted cases just past each of its terms, on either side."""
import math
from pathlib import Path

import pytest
import yaml

from oxstep import kit, tone
from oxstep.netlist import load_sizing

CASES = Path(__file__).resolve().parent / "cases" / "biquad" / "forms"
CORNERS = [kit.corner_name(c) for c in kit.corners("short")]
AMP_REL, HARM_REL, THD_DB, HARM_FLOOR_DBC, THD_FLOOR_DB = 0.002, 0.10, 1.0, -90.0, -80.0


def forms_agree(short, full):
    """The rule's failures ([] when the forms agree). short, full: tone.tone_figures of each."""
    bad = []
    if abs(short["a1"] / full["a1"] - 1) > AMP_REL:
        bad.append(f"amplitude {short['a1']:.6g} vs {full['a1']:.6g}")
    for k, hf in full["h_amp"].items():
        if 20 * math.log10(hf / full["a1"]) > HARM_FLOOR_DBC:
            hs = short["h_amp"][k]
            if abs((hs / short["a1"]) / (hf / full["a1"]) - 1) > HARM_REL:
                bad.append(f"H{k} {20 * math.log10(hs / short['a1']):.2f} vs "
                           f"{20 * math.log10(hf / full['a1']):.2f} dBc")
    ts, tf = short["thd_db"], full["thd_db"]
    if abs(ts - tf) > THD_DB and not (ts < THD_FLOOR_DB and tf < THD_FLOOR_DB):
        bad.append(f"THD {ts:.2f} vs {tf:.2f} dB")
    return bad


@pytest.fixture(scope="module")
def runs():
    return yaml.safe_load((CASES / "runs.yaml").read_text())


def window_figures(x, ctx):
    i0, n = ctx["n_settle"], ctx["n_window"]
    if len(x) < i0 + n:
        raise AssertionError(f"{len(x)} samples, the window needs {i0 + n}")
    return tone.tone_figures(x[i0:i0 + n], ctx["periods"], min_periods=ctx["periods"])


@pytest.mark.parametrize("corner", CORNERS)
def test_short_form_agrees_with_the_full_form(runs, corner):
    sz = load_sizing("biquad")
    figs = {}
    for form in ("short", "full"):
        meta = runs[f"{corner}_{form}"]
        ctx = sz.bench_context(form)
        # the samples are of today's bench: its settle and window
        assert (meta["settle_clocks"], meta["window_samples"]) == (ctx["n_settle"], ctx["n_window"])
        x = tone.read_sample_file(CASES / f"{corner}_{form}.txt")["v2"]
        figs[form] = window_figures(x, ctx)
    assert forms_agree(figs["short"], figs["full"]) == []


@pytest.mark.parametrize("corner", CORNERS)
def test_the_short_run_is_the_full_run_cut_short(runs, corner):
    """Where both ran at the same step cap without a retry, the short form's samples are the full
    run's first samples (the same deck but its stop time; ngspice repeats itself)."""
    s, f = runs[f"{corner}_short"], runs[f"{corner}_full"]
    if s["tmax_ns"] != f["tmax_ns"] or s["attempts"] != 1 or f["attempts"] != 1:
        pytest.fail(f"{corner}: the forms ran at other step caps ({s['tmax_ns']}, {f['tmax_ns']} "
                    f"ns) or retried: not comparable sample by sample")
    xs = tone.read_sample_file(CASES / f"{corner}_short.txt")["v2"]
    xf = tone.read_sample_file(CASES / f"{corner}_full.txt")["v2"]
    assert max(abs(a - b) for a, b in zip(xs, xf[:len(xs)])) < 1e-9


# ---------------------------------------------------------------- the rule on planted figures
def _figs(a1=0.4, h=None, thd=None):
    h = {k: 0.4 * 10 ** (-100 / 20) for k in range(2, 9)} if h is None else h
    t = 10 * math.log10(sum(v * v for v in h.values()) / (a1 * a1)) if thd is None else thd
    return {"a1": a1, "h_amp": dict(h), "thd_db": t}


@pytest.mark.parametrize("factor,agrees", [(1.0021, False), (1.0019, True), (0.9979, False),
                                           (0.9981, True)])
def test_rule_amplitude_just_past_either_side(factor, agrees):
    assert (forms_agree(_figs(0.4 * factor), _figs()) == []) is agrees


@pytest.mark.parametrize("factor,agrees", [(1.101, False), (1.099, True), (0.899, False),
                                           (0.901, True)])
def test_rule_one_harmonic_above_90_dbc_just_past_either_side(factor, agrees):
    """H3 at -85 dBc in the full form, the short form's H3 off by factor; the others equal."""
    full = _figs(h={**{k: 0.4 * 1e-5 for k in range(2, 9)}, 3: 0.4 * 10 ** (-85 / 20)})
    short = _figs(h={**full["h_amp"], 3: full["h_amp"][3] * factor}, thd=full["thd_db"])
    assert (forms_agree(short, full) == []) is agrees


def test_rule_does_not_hold_a_harmonic_below_90_dbc_to_10_percent():
    full = _figs(h={**{k: 0.4 * 1e-5 for k in range(2, 9)}, 3: 0.4 * 10 ** (-90.1 / 20)})
    short = _figs(h={**full["h_amp"], 3: full["h_amp"][3] * 2}, thd=full["thd_db"])
    assert forms_agree(short, full) == []


@pytest.mark.parametrize("short_thd,full_thd,agrees", [
    (-70.0, -71.01, False), (-70.0, -70.99, True), (-71.01, -70.0, False), (-70.99, -70.0, True),
    (-79.9, -81.5, False), (-81.5, -79.9, False), (-80.1, -95.0, True), (-95.0, -80.1, True)])
def test_rule_thd_within_1_db_or_both_below_80_db(short_thd, full_thd, agrees):
    assert (forms_agree(_figs(thd=short_thd), _figs(thd=full_thd)) == []) is agrees


def test_garbled_or_missing_samples_fail(tmp_path):
    from oxstep.measure import MeasureError
    with pytest.raises(MeasureError):
        tone.read_sample_file(tmp_path / "missing.txt")
    p = tmp_path / "cut.txt"
    tone.write_sample_file(p, {"v2": [0.1, 0.2, 0.3]})
    p.write_text(p.read_text().rsplit("\n", 2)[0] + "\n")
    with pytest.raises(MeasureError):
        tone.read_sample_file(p)
    with pytest.raises(AssertionError):
        window_figures([0.1] * 10, {"n_settle": 35, "n_window": 64, "periods": 4})
