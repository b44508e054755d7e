"""blocks/biquad/figures.py on made-up run folders (tests/cases/biquad/synth.py; no ngspice): a held
tone with planted harmonics, phases with a planted non-overlap, a planted supply current and a
power-up grid with a planted drift come out as planted; unsettled, garbled, truncated and missing
inputs raise; the figures of three CI corners go through oxstep.check.evaluate against B3's own
datasheet.yaml (a corner just past R1 fails, a corner just past S1 is printed and gates nothing)."""
import json
import math
import re

import numpy as np
import pytest

from cases.biquad import synth
from oxstep import bench, check, kit, tone
from oxstep.measure import MeasureError

TOL_DB = 0.01
CORNERS = [kit.corner_name(c) for c in kit.corners("short")]
TYPICAL = kit.corner_name(kit.TYPICAL)
DATASHEET = synth.BIQUAD / "datasheet.yaml"


@pytest.fixture(scope="module")
def sz():
    return synth.Sizing()


@pytest.fixture(scope="module")
def ctx(sz):
    return sz.bench_context()


@pytest.fixture(scope="module")
def fig():
    return synth.figures_module()


@pytest.fixture(scope="module")
def ds():
    # the power-up figure judged in these short-form cases too (its forms: [full] dropped)
    d = check.load_datasheet(DATASHEET)
    d["figures"]["powerup_drift_mv"].pop("forms", None)
    return d


@pytest.fixture(scope="module")
def base(tmp_path_factory, sz, fig):
    """(figures, crosscheck, runs) of the planted tone with every default."""
    root = tmp_path_factory.mktemp("biquad_base")
    runs = {"thd": synth.thd_run(root / "thd"), "clocks": synth.clocks_run(),
            "powerup": synth.powerup_run(root / "powerup", drifts_mv={5: 0.3})}
    f, x, *_ = fig.figures(sz, runs, kit.TYPICAL)
    return f, x, runs


def db(a, b):
    return abs(20 * math.log10(a / b))


# ---------------------------------------------------------------- 1. the tone as planted
def test_planted_tone_comes_out(base):
    f, x, _ = base
    assert f["thd_db"] == pytest.approx(synth.planted_thd_db(), abs=TOL_DB)
    assert f["sfdr_db"] == pytest.approx(synth.planted_sfdr_db(), abs=TOL_DB)
    assert db(f["amplitude_v"], synth.A1) < TOL_DB
    for k, (d, _p) in synth.HARMONICS.items():
        assert f[f"h{k}_dbc"] == pytest.approx(d, abs=TOL_DB), k
    # the least-squares route on the same samples gives the same
    for k in ["thd_db", "sfdr_db"] + [f"h{k}_dbc" for k in range(2, 9)]:
        assert x[k] == pytest.approx(f[k], abs=TOL_DB), k
    assert db(x["amplitude_v"], f["amplitude_v"]) < TOL_DB
    # the figures oxstep/bench.py would write: every one a finite float, each with a cross-check
    assert set(f) == set(x)
    assert all(isinstance(v, float) and math.isfinite(v) for v in list(f.values()) + list(x.values()))


def test_real_sizing_module_gives_the_same(base, fig):
    """The stand-in for the sizing module (values cached) changes nothing: the real module."""
    f, x, runs = base
    f2, x2, *_ = fig.figures(synth.sizing(), runs, kit.TYPICAL)
    assert f2 == f and x2 == x


@pytest.mark.parametrize("h3,h5", [(-55.0, -58.0), (-58.0, -55.0)])
def test_sfdr_is_the_largest_harmonic_in_both_orders(tmp_path, sz, fig, h3, h5):
    h = dict(synth.HARMONICS)
    h[3] = (h3, h[3][1])
    h[5] = (h5, h[5][1])
    runs = {"thd": synth.thd_run(tmp_path, harmonics=h), "clocks": synth.clocks_run()}
    f, x, *_ = fig.figures(sz, runs)
    assert f["sfdr_db"] == pytest.approx(55.0, abs=TOL_DB)
    assert x["sfdr_db"] == pytest.approx(55.0, abs=TOL_DB)
    assert f["h3_dbc"] == pytest.approx(h3, abs=TOL_DB) and f["h5_dbc"] == pytest.approx(h5, abs=TOL_DB)


def test_nyquist_harmonic_counts_its_cosine_part(tmp_path, sz, fig):
    """Harmonic 8 sits at fs/2: the samples hold a8 cos(phase) (oxstep.tone's convention), and
    THD counts that; SFDR leaves the Nyquist bin out."""
    h = dict(synth.HARMONICS)
    h[8] = (-52.0, math.pi / 3)
    runs = {"thd": synth.thd_run(tmp_path, harmonics=h), "clocks": synth.clocks_run()}
    f, *_ = fig.figures(sz, runs)
    seen8 = -52.0 + 20 * math.log10(0.5)
    assert f["h8_dbc"] == pytest.approx(seen8, abs=TOL_DB)
    want = dict(h)
    want[8] = (seen8, 0.0)
    assert f["thd_db"] == pytest.approx(synth.planted_thd_db(want), abs=TOL_DB)
    assert f["sfdr_db"] == pytest.approx(55.0, abs=TOL_DB)


def discrete_hold_dbc(order, spp=16, points_per_clock=64):
    """An image of a hold seen through tone.images' resampling (points_per_clock per clock): the
    ratio of the resampled hold's Dirichlet kernels at order and at 1."""
    def kern(m):
        u = math.pi * m / spp
        return abs(math.sin(u) / math.sin(u / points_per_clock))
    return 20 * math.log10(kern(order) / kern(1))


def test_images_are_the_hold_ones(base, ds):
    f, x, _ = base
    ideal = tone.ideal_hold_images()
    assert ideal[15] == pytest.approx(-23.52, abs=0.005) and ideal[17] == pytest.approx(-24.61, abs=0.005)
    for order in (15, 17):
        got = f[f"image{order}_dbc"]
        assert got == pytest.approx(discrete_hold_dbc(order), abs=1e-6), order
        assert got == pytest.approx(ideal[order], abs=TOL_DB), order
        tol = check.crosscheck_tol(f"image{order}_dbc", ds["figures"][f"image{order}_dbc"])
        assert tol[0] == "abs"
        assert check.agree(got, x[f"image{order}_dbc"], tol)[0], (got, x[f"image{order}_dbc"])
        assert abs(x[f"image{order}_dbc"] - ideal[order]) <= tol[1]


def test_direct_image_route_alone(base, ctx, fig):
    """direct_image_dbc (raw time points) and tone.images (resampled) over one span of 15 periods
    starting at the window's first sample and a quarter period earlier: the two routes agree."""
    _, _, runs = base
    d = fig.load_thd(runs["thd"])
    vd = d["vp"] - d["vn"]
    f0 = 1.0 / (ctx["steps"] * ctx["period_ns"] * 1e-9)
    _, t_win = fig.window(ctx)
    for shift in (0.0, 0.25 / f0):
        im = tone.images(d["x"], vd, f0, t_win - shift, ctx["periods"] - 1)
        for order in (15, 17):
            direct = fig.direct_image_dbc(d["x"], vd, f0, t_win - shift, ctx["periods"] - 1, order)
            assert abs(direct - im[order]) < 0.1, (shift, order, direct, im[order])


# ---------------------------------------------------------------- 2. non-overlap
def _gap_clocks():
    c = synth.sizing().bench_context()
    first = c["clocks_gap_first"]
    return [first, first + c["steps"] // 2, first + c["steps"] - 1]


GAP_CLOCKS = _gap_clocks()      # the clocks bench's first timed clock, one inside, its last


@pytest.mark.parametrize("clock", GAP_CLOCKS)
@pytest.mark.parametrize("pair", ["a", "b"])
def test_smallest_gap_is_found_in_either_pair_and_clock(tmp_path, sz, fig, pair, clock):
    """The smallest gap (0.8 ns) in one pair at one clock of the clocks bench, the other pair's
    smallest (0.9 ns) at another clock: both orders of the pairs, each timed clock."""
    other = GAP_CLOCKS[0] + 4 if clock != GAP_CLOCKS[0] + 4 else GAP_CLOCKS[0] + 5
    if pair == "a":
        kw = {"gaps_a": {clock: 0.8}, "gaps_b": {other: 0.9}}
    else:
        kw = {"gaps_b": {clock: 0.8}, "gaps_a": {other: 0.9}}
    runs = {"thd": synth.thd_run(tmp_path / "thd"),
            "clocks": synth.clocks_run(0.8, run_dir=tmp_path / "clocks", **kw)}
    f, x, *_ = fig.figures(sz, runs)
    assert f["nonoverlap_ns"] == pytest.approx(0.8, abs=1e-6)
    # the cross-check is the tone run's own typical gap (no 0.8 planted there)
    assert x["nonoverlap_ns"] == pytest.approx(min(synth.GAP_A_NS, synth.GAP_B_NS), abs=1e-6)


@pytest.mark.parametrize("pair", ["a", "b"])
def test_gap_before_or_after_the_timed_clocks_is_not_counted(tmp_path, sz, fig, pair):
    first, last = GAP_CLOCKS[0], GAP_CLOCKS[-1]
    gaps = {first - 2: 0.2, last + 1: 0.3}
    kw = {"gaps_a": gaps} if pair == "a" else {"gaps_b": gaps}
    runs = {"thd": synth.thd_run(tmp_path / "thd"),
            "clocks": synth.clocks_run(run_dir=tmp_path / "clocks", **kw)}
    f, *_ = fig.figures(sz, runs)
    assert f["nonoverlap_ns"] == pytest.approx(min(synth.GAP_A_NS, synth.GAP_B_NS), abs=1e-6)


@pytest.mark.parametrize("pair", ["a", "b"])
def test_cross_check_is_the_median_of_each_pair_in_the_tone_window(tmp_path, sz, fig, ctx, pair):
    """One gap of 0.2 ns at one clock of the tone's window leaves the median; every gap of one
    pair at 0.6 ns moves it (both pairs in turn)."""
    clock = ctx["n_settle"] + 3
    one = {"gaps_a": {clock: 0.2}} if pair == "a" else {"gaps_b": {clock: 0.2}}
    every = {k: 0.6 for k in range(ctx["n_clocks"])}
    all_ = {"gaps_a": every} if pair == "a" else {"gaps_b": every}
    for kw, want in ((one, min(synth.GAP_A_NS, synth.GAP_B_NS)), (all_, 0.6)):
        runs = {"thd": synth.thd_run(tmp_path / "thd", **kw),
                "clocks": synth.clocks_run(run_dir=tmp_path / "clocks")}
        _, x, *_ = fig.figures(sz, runs)
        assert x["nonoverlap_ns"] == pytest.approx(want, abs=1e-6)


@pytest.mark.parametrize("phase,follows", [("phi2", "phi1d"), ("phi1", "phi2d")])
@pytest.mark.parametrize("where", ["clocks", "thd"])
def test_falling_edge_without_a_rising_edge_raises(tmp_path, sz, fig, ctx, phase, follows, where):
    if where == "clocks":
        runs = {"thd": synth.thd_run(tmp_path / "thd"),
                "clocks": synth.clocks_run(run_dir=tmp_path / "clocks",
                                           stop_rising=(phase, GAP_CLOCKS[1]))}
    else:
        runs = {"thd": synth.thd_run(tmp_path / "thd", stop_rising=(phase, ctx["n_settle"] + 8)),
                "clocks": synth.clocks_run(run_dir=tmp_path / "clocks")}
    with pytest.raises(MeasureError, match=f"{follows} falls at .* no {phase} edge after it"):
        fig.figures(sz, runs)


def test_clocks_run_without_its_waveforms_raises(tmp_path, sz, fig):
    runs = {"thd": synth.thd_run(tmp_path / "thd"),
            "clocks": synth.clocks_run(run_dir=tmp_path / "clocks", write_waveforms=False)}
    with pytest.raises(MeasureError):
        fig.figures(sz, runs)


def test_nonoverlap_too_few_edges_raises(fig, ctx):
    w = synth.thd_waveforms(ctx)
    d = {"phi1": w["v(xbq.phi1)"], "phi1d": w["v(xbq.phi1d)"], "phi2": w["v(xbq.phi2)"],
         "phi2d": w["v(xbq.phi2d)"]}
    late = ctx["t_stop_us"] * 1e-6 - 2 * ctx["period_ns"] * 1e-9
    with pytest.raises(MeasureError, match="too few edges"):
        fig.nonoverlap_ns(w["time"], d, ctx["nonoverlap_level"] * ctx["vdd"], late,
                        late + 16 * 16 * ctx["period_ns"] * 1e-9)


# ---------------------------------------------------------------- 3. settling
def _transient_for(ctx, resid, r=0.9624):
    """(c, r): a decaying transient c r^k whose period-to-period residual over the window, against
    the planted A1, is resid (largest at the window's first sample)."""
    i0, spp = ctx["n_settle"], ctx["steps"]
    return resid * synth.A1 / (r ** (i0 - spp) * (1 - r ** spp)), r


def _own_residual(ctx, transient):
    """The residual computed here from the planted samples: max |x[n] - x[n-16]| over the window
    against the fundamental's amplitude of the window by a direct DFT sum (no FFT)."""
    i0, n, spp = ctx["n_settle"], ctx["n_window"], ctx["steps"]
    k = np.arange(i0 + n)
    x = synth.tone_values(k, transient=transient)
    w = x[i0:]
    a1 = 2 / n * abs(sum(w[j] * complex(math.cos(2 * math.pi * ctx["periods"] * j / n),
                                        -math.sin(2 * math.pi * ctx["periods"] * j / n))
                         for j in range(n)))
    return max(abs(x[j] - x[j - spp]) for j in range(i0, i0 + n)) / a1


@pytest.mark.parametrize("form,resolution", [("full", 1e-4), ("short", 3e-4)])
@pytest.mark.parametrize("factor,raises", [(1.001, True), (0.999, False)])
def test_unsettled_tone_raises(tmp_path, sz, fig, form, resolution, factor, raises):
    """Each form's settle resolution (the specification's 16 periods after 1e-4; CI's 4 after
    3e-4), just past and just inside."""
    ctx = sz.bench_context(form)
    assert ctx["settle_resolution"] == resolution
    resid = resolution * factor
    tr = _transient_for(ctx, resid)
    own = _own_residual(ctx, tr)
    assert (own > ctx["settle_resolution"]) == raises and abs(own / resid - 1) < 1e-4, own
    runs = {"thd": synth.thd_run(tmp_path, transient=tr, c=ctx), "clocks": synth.clocks_run()}
    if raises:
        with pytest.raises(MeasureError, match="tone not settled"):
            fig.figures(sz, runs, form=form)
    else:
        f, *_ = fig.figures(sz, runs, form=form)
        assert db(f["amplitude_v"], synth.A1) < TOL_DB


# ---------------------------------------------------------------- 4. broken inputs
def _edit_lines(path, fn):
    lines = path.read_text().split("\n")
    path.write_text("\n".join(fn(lines)))


def _garble(lines):
    i = len(lines) // 2
    f = lines[i].split()
    f[2] = "abc"
    lines[i] = " ".join(f)
    return lines


def _nan(lines):
    i = len(lines) // 3
    f = lines[i].split()
    f[1] = "nan"
    lines[i] = " ".join(f)
    return lines


# how the file is broken -> what the error says
BROKEN = {
    "a non-number": (lambda p: _edit_lines(p, _garble), "cannot read .*could not convert"),
    "a nan": (lambda p: _edit_lines(p, _nan), "non-finite values"),
    "a line cut short": (lambda p: p.write_text(p.read_text()[:-40]), "cannot read"),
    "a line with a column more": (lambda p: _edit_lines(p, lambda ls: ls[:5] + [ls[5] + " 1.0"] + ls[6:]),
                                  "cannot read"),
    "header only": (lambda p: _edit_lines(p, lambda ls: ls[:1]), "expected 8 columns"),
    "empty": (lambda p: p.write_text(""), "expected 8 columns"),
    "missing": (lambda p: p.unlink(), "cannot read"),
}


@pytest.fixture(scope="module")
def thd_text(tmp_path_factory):
    p = tmp_path_factory.mktemp("biquad_thd") / "thd.dat"
    synth.write_wrdata(p, synth.thd_waveforms())
    return p.read_text()


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("how", list(BROKEN))
def test_broken_thd_file_raises(tmp_path, sz, fig, thd_text, how):
    p = tmp_path / "thd.dat"
    p.write_text(thd_text)
    breaks, says = BROKEN[how]
    breaks(p)
    runs = {"thd": {"run_dir": str(tmp_path), "results": {}}, "clocks": synth.clocks_run()}
    with pytest.raises(MeasureError, match=says):
        fig.figures(sz, runs)


def test_thd_file_without_its_header_raises(tmp_path, sz, fig, thd_text):
    p = tmp_path / "thd.dat"
    p.write_text(thd_text)
    _edit_lines(p, lambda ls: ls[1:])
    with pytest.raises(MeasureError):
        fig.figures(sz, {"thd": {"run_dir": str(tmp_path), "results": {}},
                         "clocks": synth.clocks_run()})


def test_unbroken_copy_passes(tmp_path, sz, fig, thd_text):
    """The file the broken cases start from gives figures (so each raise comes from its break)."""
    (tmp_path / "thd.dat").write_text(thd_text)
    f, *_ = fig.figures(sz, {"thd": {"run_dir": str(tmp_path), "results": {}},
                            "clocks": synth.clocks_run()})
    assert f["thd_db"] == pytest.approx(synth.planted_thd_db(), abs=TOL_DB)


def _window_end(ctx, fig):
    _, t_win = fig.window(ctx)
    return t_win + ctx["periods"] * ctx["steps"] * ctx["period_ns"] * 1e-9


@pytest.mark.parametrize("where", ["before the window", "inside the window", "1 ns before its end"])
def test_truncated_thd_file_raises(tmp_path, sz, fig, ctx, where):
    _, t_win = fig.window(ctx)
    per = ctx["period_ns"] * 1e-9
    t_last = {"before the window": t_win - 3 * per, "inside the window": t_win + 100 * per,
              "1 ns before its end": _window_end(ctx, fig) - 1e-9}[where]
    runs = {"thd": synth.thd_run(tmp_path, t_last=t_last), "clocks": synth.clocks_run()}
    says = "ends before the last of the periods" if where.startswith("1 ns") else "outside the waveform"
    with pytest.raises(MeasureError, match=says):
        fig.figures(sz, runs)


def test_ngspice_default_layout_raises(tmp_path, sz, fig):
    """ngspice's wrdata without wr_singlescale and wr_vecnames (a time column before each vector,
    no header) is not the layout measure.load_wrdata reads: it raises, never gives a number."""
    runs = {"thd": synth.thd_run(tmp_path, layout="pairs"), "clocks": synth.clocks_run()}
    with pytest.raises(MeasureError, match="expected 8 columns"):
        fig.figures(sz, runs)


def _render(sizing, name):
    c = bench.corner_context(sizing, kit.TYPICAL, "schematic", "/nonexistent/biquad.spice",
                             {"ota": "/nonexistent/ota.spice", "seq": "/nonexistent/seq.so"})
    return [ln.strip() for ln in bench.render("biquad", name, c).splitlines()]


@pytest.mark.parametrize("name", ["thd", "powerup"])
def test_bench_writes_the_layout_figures_reads(name):
    lines = _render(synth.sizing(), name)
    wr = [i for i, ln in enumerate(lines) if ln.startswith("wrdata ")]
    assert len(wr) == 1
    for opt in ("set wr_singlescale", "set wr_vecnames"):
        assert opt in lines[:wr[0]], opt


@pytest.mark.parametrize("clocks", [
    None,                                          # no clocks run
    {},                                            # a run without results
    {"results": {"idd_static_ua": 206.0}},         # no non-overlap result
    {"results": {"nonoverlap_min_ns": 1.5}},       # no static current result
])
def test_missing_clocks_result_raises(base, sz, fig, clocks):
    _, _, good = base
    runs = {"thd": good["thd"]}
    if clocks is not None:
        runs["clocks"] = clocks
    with pytest.raises((KeyError, MeasureError)):
        fig.figures(sz, runs)


def test_missing_powerup_result_raises(base, sz, fig):
    _, _, good = base
    runs = {"thd": good["thd"], "clocks": good["clocks"],
            "powerup": {"run_dir": good["powerup"]["run_dir"], "results": {}}}
    with pytest.raises((KeyError, MeasureError)):
        fig.figures(sz, runs)


# ---------------------------------------------------------------- 5. supply current
@pytest.mark.parametrize("static_ua,clocks_static_ua", [(200.0, 150.0), (300.0, 305.0)])
def test_supply_current_is_the_planted_average(tmp_path, sz, fig, ctx, static_ua, clocks_static_ua):
    runs = {"thd": synth.thd_run(tmp_path, idd_static_ua=static_ua),
            "clocks": synth.clocks_run(idd_static_ua=clocks_static_ua)}
    f, x, *_ = fig.figures(sz, runs)
    spike = synth.IDD_SPIKE_UA * synth.IDD_SPIKE_NS / 2 / ctx["period_ns"]
    assert f["supply_current_ua"] == pytest.approx(static_ua + spike, abs=1e-6)
    assert x["supply_current_ua"] == clocks_static_ua + sz.dynamic_supply_ua()
    assert 0.5 < sz.dynamic_supply_ua() < 5.0


# ---------------------------------------------------------------- 6. the check at the CI corners
@pytest.fixture(scope="module")
def corner_figures(tmp_path_factory, sz, fig):
    """figures(thd_db, corner) -> (figures, crosscheck) of a run whose harmonics give that THD
    (the power-up run at the typical corner only, as sizing.BENCH_CORNERS has it)."""
    root = tmp_path_factory.mktemp("biquad_corners")
    cache = {}

    def make(thd_db, corner):
        key = (thd_db, corner == TYPICAL)
        if key not in cache:
            d = root / f"{len(cache)}"
            runs = {"thd": synth.thd_run(d / "thd", harmonics=synth.harmonics_for_thd(thd_db)),
                    "clocks": synth.clocks_run()}
            if corner == TYPICAL:
                runs["powerup"] = synth.powerup_run(d / "powerup", drifts_mv={7: 0.2})
            cache[key] = fig.figures(sz, runs, kit.parse_corner(corner))[:2]
        return cache[key]
    return make


def _results(corner_figures, thd_by_corner):
    """{(source, corner): result} as oxstep/bench.py writes them (through JSON)."""
    out = {}
    for c, thd in thd_by_corner.items():
        f, x = corner_figures(thd, c)
        doc = {"block": "biquad", "source": "schematic", "corner": c, "figures": f,
               "crosscheck": x, "run": {"corner": c, "source": "schematic"}}
        out[("schematic", c)] = json.loads(json.dumps(doc))
    return out


def _evaluate(ds, results):
    return check.evaluate("biquad", ds, results, {}, CORNERS, ["schematic"], "short",
                          figures_only=True)


def test_powerup_runs_at_the_typical_corner_only(sz):
    assert [bench.bench_runs_at(sz, "powerup", c) for c in kit.corners("short")] == \
        [tuple(c) == kit.TYPICAL for c in kit.corners("short")]
    assert all(bench.bench_runs_at(sz, b, c) for b in ("thd", "clocks") for c in kit.corners("short"))


@pytest.mark.parametrize("i", range(3))
def test_thd_just_past_r1_at_one_corner_fails(ds, corner_figures, i):
    thd = {c: -55.0 for c in CORNERS}
    thd[CORNERS[i]] = -49.99
    rep = _evaluate(ds, _results(corner_figures, thd))
    f = rep["figures"]["thd_db"]
    assert rep["pass"] is False and f["pass"] is False and rep["misses"] == 1
    assert f["verdicts"]["schematic"] == {c: "MISS" if c == CORNERS[i] else "pass" for c in CORNERS}
    assert f["worst"]["schematic"]["high"]["corner"] == CORNERS[i]
    assert rep["problems"] == [rep["problems"][0]]
    assert rep["problems"][0].startswith(f"thd_db schematic {CORNERS[i]}: MISS")
    assert all(g["pass"] for k, g in rep["figures"].items() if k != "thd_db"), rep["problems"]
    assert "CHECK biquad: FAIL" in check.render(rep)
    thd[CORNERS[i]] = -50.01
    rep = _evaluate(ds, _results(corner_figures, thd))
    assert rep["pass"] is True, rep["problems"]


@pytest.mark.parametrize("i", range(3))
def test_s1_just_past_at_one_corner_is_printed_and_gates_nothing(ds, corner_figures, i):
    thd = {c: -65.0 for c in CORNERS}
    thd[CORNERS[i]] = -59.99
    rep = _evaluate(ds, _results(corner_figures, thd))
    assert rep["pass"] is True and rep["problems"] == [], rep["problems"]
    st = rep["stretch"]["S1"]
    assert st["met"] is False
    assert [k for k, v in st["verdicts"].items() if v != "meets"] == [f"schematic:{CORNERS[i]}"]
    text = check.render(rep)
    line = [ln for ln in text.splitlines() if ln.strip().startswith("STRETCH S1")]
    assert len(line) == 1
    assert "gating nothing" in line[0] and "MISSED at 1 of 3" in line[0]
    assert re.search(rf"worst -59\.99\d* at schematic:{re.escape(CORNERS[i])}", line[0]), line[0]
    assert "CHECK biquad: PASS" in text
    thd[CORNERS[i]] = -60.01
    rep = _evaluate(ds, _results(corner_figures, thd))
    assert rep["pass"] is True and rep["stretch"]["S1"]["met"] is True


def test_sfdr_is_printed_with_its_range(ds, corner_figures):
    thd = dict(zip(CORNERS, (-65.0, -59.99, -70.0)))
    rep = _evaluate(ds, _results(corner_figures, thd))
    assert rep["pass"] is True, rep["problems"]
    sf = rep["figures"]["sfdr_db"]
    assert sf["report"] is True and set(sf["verdicts"]["schematic"].values()) == {"reported"}
    lo = synth.planted_sfdr_db(synth.harmonics_for_thd(-59.99))
    hi = synth.planted_sfdr_db(synth.harmonics_for_thd(-70.0))
    assert sf["range_all"]["low"]["where"] == f"schematic:{CORNERS[1]}"
    assert sf["range_all"]["high"]["where"] == f"schematic:{CORNERS[2]}"
    assert sf["range_all"]["low"]["value"] == pytest.approx(lo, abs=TOL_DB)
    assert sf["range_all"]["high"]["value"] == pytest.approx(hi, abs=TOL_DB)
    line = [ln for ln in check.render(rep).splitlines() if ln.strip().startswith("sfdr_db [")][0]
    assert line.strip().startswith("sfdr_db [reported, no limit] pass: range ")
    assert f"({sf['range_all']['low']['where']}) .. " in line
    assert line.rstrip().endswith(f"({sf['range_all']['high']['where']})")
    st = rep["stretch"]["S2"]
    assert st["min"] == 62 and st["met"] is (lo >= 62)
    # the power-up figure: judged at the typical corner, shown as typical only at the others
    pu = rep["figures"]["powerup_drift_mv"]
    assert pu["corners"] == [TYPICAL] and pu["verdicts"]["schematic"] == {TYPICAL: "pass"}
    assert check.render(rep).count("(typical only)") == len(CORNERS) - 1


def test_typical_only_figure_on_corners_without_it_is_not_judged(ds, corner_figures):
    """The power-up figure (corners: typical) checked on the two extreme corners only: not
    judged, never a pass; the check passes on what it judged, says so, and is not complete."""
    res = _results(corner_figures, {c: -65.0 for c in CORNERS[1:]})
    rep = check.evaluate("biquad", ds, res, {}, CORNERS[1:], ["schematic"], "short",
                         figures_only=True)
    pu = rep["figures"]["powerup_drift_mv"]
    assert pu["corners"] == [] and pu["pass"] is False
    assert pu["not_judged"] == "typical corner only, not in the corners checked"
    assert rep["not_judged"] == {"powerup_drift_mv": pu["not_judged"]}
    assert rep["pass"] is True and rep["complete"] is False, rep["problems"]
    text = check.render(rep)
    assert "powerup_drift_mv [<= 1 mV] NOT JUDGED" in text
    assert text.splitlines()[-1] == "CHECK biquad: PASS on the judged figures, 1 NOT JUDGED"
    # with the typical corner among them it is judged, and the check is complete
    rep = _evaluate(ds, _results(corner_figures, {c: -65.0 for c in CORNERS}))
    assert rep["not_judged"] == {} and rep["complete"] is True


def test_missing_corner_result_fails_the_check(ds, corner_figures):
    res = _results(corner_figures, {c: -65.0 for c in CORNERS})
    res[("schematic", CORNERS[2])] = check.CheckError("no result")
    rep = _evaluate(ds, res)
    assert rep["pass"] is False


# ---------------------------------------------------------------- 7. power-up drift
@pytest.mark.parametrize("drifts", [{0: 0.7, 104: -0.4}, {0: -0.4, 104: 0.7}, {3: -0.9, 80: 0.5},
                                    {80: 0.5, 3: -0.9}, {}])
def test_powerup_drift_is_the_largest_node_change(tmp_path, fig, ctx, drifts):
    assert len(ctx["powerup_nodes"]) == 105
    run = synth.powerup_run(tmp_path, drifts_mv=drifts)
    got = fig.powerup_drift_mv(ctx, run)
    want = max([abs(v) for v in drifts.values()] + [0.0])
    assert got == pytest.approx(want, abs=1e-9)


def test_powerup_figure_and_its_crosscheck(tmp_path, sz, fig, base):
    _, _, good = base
    runs = {"thd": good["thd"], "clocks": good["clocks"],
            "powerup": synth.powerup_run(tmp_path, drift_meas_mv=0.61, drifts_mv={42: -0.6})}
    f, x, *_ = fig.figures(sz, runs, kit.TYPICAL)
    assert f["powerup_drift_mv"] == pytest.approx(0.6, abs=1e-9)
    assert x["powerup_drift_mv"] == 0.61
    runs.pop("powerup")
    f, x, *_ = fig.figures(sz, runs)
    assert "powerup_drift_mv" not in f and "powerup_drift_mv" not in x


@pytest.mark.parametrize("how", ["one clock short", "one clock long", "starts after the last period",
                                 "shifted by 1 ns"])
def test_powerup_grid_not_ending_at_the_stop_time_raises(tmp_path, fig, ctx, how):
    per = ctx["period_ns"] * 1e-9
    t2 = ctx["powerup_t_stop_us"] * 1e-6
    n = int(round(t2 / per)) + 1
    kw = {"one clock short": {"n_points": n - 1}, "one clock long": {"n_points": n + 1},
          "starts after the last period": {"t_first": t2 - 15 * per, "n_points": 16},
          "shifted by 1 ns": {"t_first": 1e-9, "n_points": n}}[how]
    run = synth.powerup_run(tmp_path, drifts_mv={1: 0.3}, **kw)
    with pytest.raises(MeasureError):
        fig.powerup_drift_mv(ctx, run)


@pytest.mark.parametrize("how", ["pairs layout", "a column short", "missing"])
def test_broken_powerup_file_raises(tmp_path, fig, ctx, how):
    if how == "pairs layout":
        run = synth.powerup_run(tmp_path, layout="pairs")
    else:
        run = synth.powerup_run(tmp_path)
        p = tmp_path / "powerup.dat"
        if how == "missing":
            p.unlink()
        else:
            ls = p.read_text().split("\n")
            p.write_text("\n".join([" ".join(ls[0].split()[:-1])]
                                   + [" ".join(ln.split()[:-1]) for ln in ls[1:]]))
    with pytest.raises(MeasureError):
        fig.powerup_drift_mv(ctx, run)


def test_a_retried_run_is_shown_by_the_check_and_the_datasheet(ds, corner_figures):
    """A result whose thd bench ran again after a collapse: the check lists it (RETRIED, with every
    attempt) and still judges its figures; the datasheet prints a bench-retries table; the notes
    each result reports are kept per corner. A result without retries lists none."""
    from oxstep import datasheet
    res = _results(corner_figures, {c: -65.0 for c in CORNERS})
    att = [{"run_dir": "a", "override": {}, "error": "ngspice reported: 'Timestep too small'"},
           {"run_dir": "b", "override": {"tmax_ns": 8.0}, "error": None}]
    res[("schematic", CORNERS[1])]["run"]["attempts"] = {"thd": att}
    res[("schematic", CORNERS[2])]["notes"] = {"thd_steady_db": -70.5}
    rep = _evaluate(ds, res)
    assert rep["pass"] is True
    assert rep["retries"] == [{"source": "schematic", "corner": CORNERS[1], "bench": "thd",
                               "attempts": att}]
    text = check.render(rep)
    assert f"RETRIED thd (schematic, {CORNERS[1]})" in text and "{'tmax_ns': 8.0}: ran through" in text
    md = datasheet.render("biquad", ds, rep, {"command": "x", "commit": "c", "date": "d"}, {})
    assert "## Bench retries" in md and CORNERS[1] in md.split("## Bench retries")[1]
    assert rep["notes"]["schematic"] == {CORNERS[2]: {"thd_steady_db": -70.5}}
    assert "thd_steady_db" in md
    rep = _evaluate(ds, _results(corner_figures, {c: -65.0 for c in CORNERS}))
    assert rep["retries"] == [] and "RETRIED" not in check.render(rep)
