"""B1's measuring code on hand-made waveforms with known answers: oxstep.measure.band_entry_time and
compliance_edge, blocks/iref/figures.py startup_time_us on wrdata files written here, and
figures.figures() on a whole made-up corner (which value goes to which figure and cross-check).
No simulation: the waveforms are piecewise-linear shapes whose answers follow by hand."""
import numpy as np
import pytest

from oxstep import check, kit, measure

from cases.iref import synth

SZ = synth.sizing()
FIG = kit.load_block_module("iref", "figures")
C = SZ.bench_context()
I0 = C["i_design_ua"] * 1e-6        # each output's final current (A)

# ---------------------------------------------------------------- band_entry_time

X = np.arange(11.0)
A = np.array([0, 5, 9, 9.6, 10, 10, 10, 10, 10, 10, 10.0])       # out at 0..2: in from x = 3
B = np.array([0, 8, 10.2, 12, 11, 10.4, 10.6, 9.8, 10, 10, 10.0])  # in at 2, out at 3, 4, 6: 7


def test_band_entry_single():
    """A rise that enters the 5 % band at x = 3 and stays: 3 (the point after the last one out)."""
    assert measure.band_entry_time(X, [A], [10.0], 0.05) == 3.0


def test_band_entry_overshoot_and_back():
    """One that enters the band on the rise (x = 2), overshoots 20 % (x = 3), and comes back for
    good after x = 6 (6 % high): 7, not its first entry; with a 7 % band, 5."""
    assert measure.band_entry_time(X, [B], [10.0], 0.05) == 7.0
    assert measure.band_entry_time(X, [B], [10.0], 0.07) == 5.0


@pytest.mark.parametrize("order", [0, 1])
def test_band_entry_two_outputs_later_wins(order):
    """Two outputs in either order: the later entry (7, not 3) is the answer."""
    s = [A, B] if order == 0 else [B, A]
    assert measure.band_entry_time(X, s, [10.0, 10.0], 0.05) == 7.0


def test_band_entry_all_inside_is_first_point():
    """A series inside its band throughout: the first point."""
    assert measure.band_entry_time(X, [np.full(11, 10.2)], [10.0], 0.05) == 0.0


@pytest.mark.parametrize("order", [0, 1])
def test_band_entry_never_settles(order):
    """A series outside its band at its last point gives `never` (with another that settled, in
    either order); without `never` it is an error, not a value."""
    bad = A.copy()
    bad[-1] = 11.0
    s = [A, bad] if order == 0 else [bad, A]
    assert measure.band_entry_time(X, s, [10.0, 10.0], 0.05, never=99.0) == 99.0
    with pytest.raises(measure.MeasureError):
        measure.band_entry_time(X, s, [10.0, 10.0], 0.05)


@pytest.mark.parametrize("finals,series", [([0.0], [A]), ([float("nan")], [A]), ([10.0], [A[:5]])])
def test_band_entry_bad_inputs_raise(finals, series):
    """A final value of 0 or NaN (no band) or a series of another length is an error."""
    with pytest.raises(measure.MeasureError):
        measure.band_entry_time(X, series, finals, 0.05, never=99.0)


# ---------------------------------------------------------------- compliance_edge

V = np.round(np.arange(0, 541) * 0.002, 6)          # 0 .. 1.08 V in 2 mV steps (the DC sweep)


def _out(v, knee, i0=10e-6, slope=0.1):
    """i0 up to the knee, then falling linearly to 0 over `slope` V: 1 % below i0 at knee + 1 mV."""
    return np.where(v <= knee, i0, i0 * (1 - (v - knee) / slope)).clip(min=0)


@pytest.mark.parametrize("knee", [0.8, 0.7, 0.553])
def test_compliance_edge_known_voltage(knee):
    """The current falls 1 % below its value at the load (0.35 V) at knee + 1 mV."""
    assert measure.compliance_edge(V, _out(V, knee), 0.35, 0.01) == pytest.approx(knee + 0.001, abs=1e-9)


def test_compliance_edge_ignores_low_voltages_and_rising_current():
    """Below the load's voltage the current may be anything (a triode region) and a current that
    rises above its value at the load is inside: the edge is where it first falls 1 % below its
    value at the load (0.35 V), found here by bisection on the same curve."""
    def curve(v):
        return _out(v, 0.8) * (1 + 0.02 * v)     # rises 2 %/V, then the knee
    i = curve(V)
    i[V < 0.2] = 1e-6                             # low below 0.2 V
    lim = 0.99 * float(curve(np.array([0.35]))[0])
    lo, hi = 0.8, 0.9
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if curve(np.array([mid]))[0] >= lim else (lo, mid)
    assert measure.compliance_edge(V, i, 0.35, 0.01) == pytest.approx(lo, abs=1e-6)


def test_compliance_edge_never_drops_is_sweep_end():
    """A current that never falls 1 % below: the sweep's end (1.08 V), a bound the data shows."""
    assert measure.compliance_edge(V, np.full(V.size, 10e-6), 0.35, 0.01) == pytest.approx(1.08)


@pytest.mark.parametrize("v_at,i", [(1.2, np.full(541, 1e-5)), (-0.1, np.full(541, 1e-5)),
                                    (0.35, np.zeros(541)), (0.35, np.full(541, -1e-5))])
def test_compliance_edge_bad_inputs_raise(v_at, i):
    """A load voltage outside the sweep or no current at it is an error, not a margin."""
    with pytest.raises(measure.MeasureError):
        measure.compliance_edge(V, i, v_at, 0.01)


# ---------------------------------------------------------------- startup_time_us on wrdata files

def _pwl(t, pts):
    ts, vs = zip(*pts)
    return np.interp(t, ts, vs)


def _ramp_wave(ramp_us):
    """Time (s) to ramp + r4_after_us in 10 ns steps; output a rises 0 -> I0 from 1 to 4.25 us
    (in the 5 % band from 4.0875 us: first point in it 4.09 us); output b rises to 1.2 I0 at 3 us
    and falls back to I0 at 8.1 us (in the band from 6.825 us: first point 6.83 us)."""
    n = int(round((ramp_us + C["r4_after_us"]) / 0.01))
    t = np.arange(n + 1) * 1e-8
    tu = t * 1e6
    a = I0 * _pwl(tu, [(0, 0), (1, 0), (4.25, 1), (100, 1)])
    b = I0 * _pwl(tu, [(0, 0), (1, 0), (3, 1.2), (8.1, 1), (100, 1)])
    vdd = 1.2 * np.clip(tu / ramp_us, 0, 1)
    return t, a, b, vdd


def _startup(tmp_path, name, ramp_us, i1, i2, t, vdd):
    synth.write_wrdata(tmp_path / f"{name}.dat", t, [("i(vm1)", i1), ("i(vm2)", i2), ("v(vdd)", vdd)])
    return FIG.startup_time_us(SZ, C, {"run_dir": str(tmp_path)}, name, ramp_us)


@pytest.mark.parametrize("ramp,name", [(1, "r4_ramp1"), (10, "r4_ramp10")])
@pytest.mark.parametrize("order", [0, 1])
def test_startup_time_known_answer(tmp_path, ramp, name, order):
    """Two outputs entering the band at 4.09 and 6.83 us (the second after an overshoot), in
    either column order: 6.83 us from the ramp's start."""
    t, a, b, vdd = _ramp_wave(ramp)
    i1, i2 = (a, b) if order == 0 else (b, a)
    assert _startup(tmp_path, name, ramp, i1, i2, t, vdd) == pytest.approx(6.83, abs=1e-6)
    assert _startup(tmp_path, name, ramp, a, a, t, vdd) == pytest.approx(4.09, abs=1e-6)


@pytest.mark.parametrize("stuck", ["zero", "leak", "tenth_below", "band_low", "band_high"])
@pytest.mark.parametrize("order", [0, 1])
def test_startup_stuck_at_zero_is_whole_time_and_a_miss(tmp_path, stuck, order):
    """A reference whose final current lies outside R3's band about the design value (stuck at
    zero, or settled elsewhere: just past -15 % and +15 %) gives the whole simulated time, ramp
    + 25 us, in either column order; the check judges it a MISS with that value (never
    absent)."""
    t, a, _b, vdd = _ramp_wave(1)
    level = {"zero": 0.0, "leak": 1e-12, "tenth_below": 0.0999 * I0, "band_low": 0.8499 * I0,
             "band_high": 1.1501 * I0}[stuck]
    z = np.full(t.size, level)
    i1, i2 = (a, z) if order == 0 else (z, a)
    got = _startup(tmp_path, "r4_ramp1", 1, i1, i2, t, vdd)
    t_end = 1 + C["r4_after_us"]
    assert got == pytest.approx(t_end, abs=1e-9)
    ds = synth.datasheet()
    res = synth.results(synth.baseline(ds, SZ))
    res[("schematic", synth.CORNERS[0])]["figures"]["startup_us_ramp1us"] = got
    res[("schematic", synth.CORNERS[0])]["crosscheck"]["startup_us_ramp1us"] = got
    rep = synth.evaluate(ds, res)
    fr = rep["figures"]["startup_us_ramp1us"]
    assert rep["pass"] is False and fr["pass"] is False
    assert fr["verdicts"]["schematic"][synth.CORNERS[0]] == "MISS"
    assert fr["values"]["schematic"][synth.CORNERS[0]] == got


@pytest.mark.parametrize("level", [0.8501, 1.1499])
def test_startup_final_just_inside_r3_band_is_timed(tmp_path, level):
    """A final current just inside R3's band is a settled reference: timed, not the whole run."""
    t, a, _b, vdd = _ramp_wave(1)
    got = _startup(tmp_path, "r4_ramp1", 1, a * level, a * level, t, vdd)
    assert got == pytest.approx(4.09, abs=1e-6)


def test_startup_never_settles_is_whole_time(tmp_path):
    """A current still swinging 10 % at the end (outside the band at the last point): the whole
    simulated time."""
    t, a, _b, vdd = _ramp_wave(10)
    osc = I0 * (1 + 0.1 * np.cos(2 * np.pi * t / 0.5e-6))
    got = _startup(tmp_path, "r4_ramp10", 10, a, osc, t, vdd)
    assert got == pytest.approx(10 + C["r4_after_us"], abs=1e-9)


def test_startup_garbled_wrdata_raises(tmp_path):
    """A wrdata file with a column missing or a non-number is an error, not a time."""
    t, a, b, vdd = _ramp_wave(1)
    synth.write_wrdata(tmp_path / "r4_ramp1.dat", t, [("i(vm1)", a), ("v(vdd)", vdd)])
    with pytest.raises(measure.MeasureError):
        FIG.startup_time_us(SZ, C, {"run_dir": str(tmp_path)}, "r4_ramp1", 1)
    (tmp_path / "r4_ramp1.dat").write_text("time i(vm1) i(vm2) v(vdd)\n0 0 0 0\n1e-8 nan 0 0\n")
    with pytest.raises(measure.MeasureError):
        FIG.startup_time_us(SZ, C, {"run_dir": str(tmp_path)}, "r4_ramp1", 1)


# ---------------------------------------------------------------- figures() on a whole made-up corner

CORNER = ("mos_ss", "cap_wcs", "res_wcs")
R3_FACTORS = [(1, "1v08", 1.001), (1, "1v2", 1.002), (1, "1v32", 1.003),
              (2, "1v08", 1.004), (2, "1v2", 1.005), (2, "1v32", 1.006)]


def _runs(tmp_path, knees=(0.8, 0.7), vloads=(0.35, 0.36)):
    """Every bench's run for one corner: RESULT values and wrdata files with known answers."""
    runs = {}
    x3 = SZ.predicted_current_ua(*CORNER[::2]) * 1e-6
    r3 = {f"iout{k}_a_{tag}": x3 * f for k, tag, f in R3_FACTORS}
    r3.update(idd_a_1v08=28e-6, idd_a_1v2=29e-6, idd_a_1v32=30e-6)
    runs["r3"] = {"results": r3, "run_dir": str(tmp_path / "r3")}
    for ramp in (1, 10):
        d = tmp_path / f"r4_ramp{ramp}"
        d.mkdir()
        t, a, b, vdd = _ramp_wave(ramp)
        synth.write_wrdata(d / f"r4_ramp{ramp}.dat", t, [("i(vm1)", a), ("i(vm2)", b), ("v(vdd)", vdd)])
        runs[f"r4_ramp{ramp}"] = {"results": {"done": 1.0}, "run_dir": str(d)}
        runs[f"r4x_ramp{ramp}"] = {"results": {"fin1": I0, "fin2": I0, "tlo1": 4.09e-6, "thi1": 0.0,
                                               "tlo2": 2.6e-6, "thi2": 6.9e-6},
                                   "run_dir": str(tmp_path / f"r4x_ramp{ramp}")}
    runs["zero_state"] = {"results": {"iout1_a_end": x3 * 1.004, "idd_a_end": 29.2e-6},
                          "run_dir": str(tmp_path / "zero_state")}
    d = tmp_path / "compliance"
    d.mkdir()
    for k in (1, 2):
        synth.write_wrdata(d / f"compliance{k}.dat", V, [(f"i(vsw{k})", _out(V, knees[k - 1]))])
    runs["compliance"] = {"results": {"vload1_v": vloads[0], "vload2_v": vloads[1], "done": 1.0},
                          "run_dir": str(d)}
    d = tmp_path / "compliance_tran"
    d.mkdir()
    tt = np.arange(0, 1001) * 0.2e-6
    vt = tt / (C["compliance_ramp_us"] * 1e-6) * C["v_low"]
    synth.write_wrdata(d / "compliance_tran.dat", tt,
                       [("i(vsw1)", _out(vt, knees[0])), ("i(vsw2)", _out(vt, knees[1]))])
    runs["compliance_tran"] = {"results": {"done": 1.0}, "run_dir": str(d)}
    # linesweep: the outputs rise linearly with the supply, 0.9 %/V and 0.8 %/V about 1.2 V
    d = tmp_path / "linesweep"
    d.mkdir()
    vs = np.round(np.arange(1.08, 1.3201, 0.01), 4)
    synth.write_wrdata(d / "linesweep.dat", vs,
                       [("i(vm1)", x3 * (1 + 0.009 * (vs - 1.2))), ("i(vm2)", x3 * (1 + 0.008 * (vs - 1.2)))])
    runs["linesweep"] = {"results": {"done": 1.0}, "run_dir": str(d)}
    return runs


@pytest.mark.parametrize("knees", [(0.8, 0.7), (0.7, 0.8)])
def test_figures_of_a_made_up_corner(tmp_path, knees):
    """figures.figures routes each run to its figure: R3 from r3 (uA), their cross-check the
    loop equation at the corner (not the r3 values), start-up 6.83 us and its cross-check the
    latest band-edge crossing (6.9 us), zero state and supply current with their cross-checks
    from the other bench, compliance margin the lower over both outputs (either output lower)."""
    fig, cross = FIG.figures(SZ, _runs(tmp_path, knees), CORNER)
    ds = synth.datasheet()
    assert set(fig) == set(cross) == set(ds["figures"])
    # supply sensitivity: r3's 1.001..1.003 (output 1) and 1.004..1.006 (output 2) over 0.24 V;
    # the sweep's 0.9 and 0.8 %/V: the larger output each (r3's output 1 at 0.002/1.002 per 0.24 V)
    assert fig["supply_sensitivity_pct_per_v"] == pytest.approx(0.002 / 1.002 / 0.24 * 100, rel=1e-9)
    assert cross["supply_sensitivity_pct_per_v"] == pytest.approx(0.9, rel=1e-6)
    x3 = SZ.predicted_current_ua("mos_ss", "res_wcs")
    for k, tag, f in R3_FACTORS:
        assert fig[f"iout{k}_ua_{tag}"] == pytest.approx(x3 * f, rel=1e-12)
        assert cross[f"iout{k}_ua_{tag}"] == x3
    for r in (1, 10):
        assert fig[f"startup_us_ramp{r}us"] == pytest.approx(6.83, abs=1e-6)
        assert cross[f"startup_us_ramp{r}us"] == pytest.approx(6.9, rel=1e-12)
    assert fig["zero_state_ua"] == pytest.approx(x3 * 1.004, rel=1e-12)
    assert cross["zero_state_ua"] == pytest.approx(x3 * 1.002, rel=1e-12)
    assert fig["supply_current_ua"] == pytest.approx(29.0)
    assert cross["supply_current_ua"] == pytest.approx(29.2)
    m = min(knees[0] + 0.001 - 0.35, knees[1] + 0.001 - 0.36) * 1e3
    assert fig["compliance_margin_mv"] == pytest.approx(m, abs=1e-6)
    assert cross["compliance_margin_mv"] == pytest.approx(m, abs=1e-6)
    # and these values pass the check at that corner
    tol = {f: check.crosscheck_tol(f, e) for f, e in ds["figures"].items()}
    for f in fig:
        assert check.judge(fig[f], *check.figure_limits(f, ds["figures"][f]))[0], f
        assert check.agree(fig[f], cross[f], tol[f])[0], f


def test_r3_crosscheck_does_not_follow_the_bench(tmp_path):
    """The R3 cross-check values are the prediction for the corner whatever r3 measured: with
    the bench's currents halved they stay, and the check then rejects the halved values."""
    runs = _runs(tmp_path)
    fig, cross = FIG.figures(SZ, runs, CORNER)
    for k in list(runs["r3"]["results"]):
        if k.startswith("iout"):
            runs["r3"]["results"][k] /= 2
    fig2, cross2 = FIG.figures(SZ, runs, CORNER)
    ds = synth.datasheet()
    for f in synth.r3_figures(ds):
        assert fig2[f] == pytest.approx(fig[f] / 2, rel=1e-12)
        assert cross2[f] == cross[f] == SZ.predicted_current_ua("mos_ss", "res_wcs")
        assert not check.agree(fig2[f], cross2[f], check.crosscheck_tol(f, ds["figures"][f]))[0]
