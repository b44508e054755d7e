"""B1's figures through the figure check (oxstep.check.evaluate) on made-up results at the three CI
corners for both sources (tests/cases/iref/synth.py): each R3 and R4 limit at and just past each
side at one corner while the rest pass, each cross-check just outside its tolerance on each side,
and the worst value over corners in either order."""
import itertools
import math

import pytest

from oxstep import check

from cases.iref import synth

CORNERS = synth.CORNERS
DS = synth.datasheet()
SZ = synth.sizing()
D = SZ.design_current_ua()
BASE = synth.baseline(DS, SZ)
R3 = synth.r3_figures(DS)
R4 = sorted(f for f in DS["figures"] if f.startswith("startup_us_ramp"))


def _res():
    return synth.results(BASE)


def _set(res, source, corner, fid, value, cross="same"):
    d = res[(source, corner)]
    d["figures"][fid] = value
    d["crosscheck"][fid] = value if cross == "same" else cross


def _only_miss(rep, fid, source, corner, kind="MISS"):
    """The report fails, through fid at (source, corner) alone: every other verdict passes and
    agrees, and the one problem is that figure's."""
    assert rep["pass"] is False
    assert rep["misses"] == 1
    assert len(rep["problems"]) == 1, rep["problems"]
    assert rep["problems"][0].startswith(f"{fid} {source} {corner}: {kind}"), rep["problems"]
    for f, fr in rep["figures"].items():
        assert fr["pass"] is (f != fid), f
        for s in check.SOURCES:
            for c in CORNERS:
                here = (f, s, c) == (fid, source, corner)
                v, x = fr["verdicts"][s][c], fr["xverdicts"][s][c]
                if kind == "MISS":
                    assert (v, x) == (("MISS" if here else "pass"), "agree"), (f, s, c, v, x)
                else:
                    assert (v, x) == ("pass", ("DISAGREE" if here else "agree")), (f, s, c, v, x)


def test_baseline_passes():
    """The made-up results pass as given, so that each test below fails for its one change."""
    assert set(BASE[CORNERS[0]][0]) == set(DS["figures"])
    rep = synth.evaluate(DS, _res())
    assert rep["pass"], rep["problems"]
    assert rep["problems"] == [] and rep["misses"] == 0


# ---------------------------------------------------------------- R3 just past each side

@pytest.mark.parametrize("source", check.SOURCES)
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("fid", R3)
@pytest.mark.parametrize("factor", [1.1501, 0.8499])
def test_r3_just_past_misses_there_only(source, corner, fid, factor):
    """R3 at design x 1.1501 (or x 0.8499) at one corner, one supply, one output and one source
    misses exactly there; every other figure, corner and source still passes."""
    res = _res()
    _set(res, source, corner, fid, D * factor)
    rep = synth.evaluate(DS, res)
    _only_miss(rep, fid, source, corner)
    side = "high" if factor > 1 else "low"
    assert rep["figures"][fid]["worst"][source][side] == {"corner": corner, "value": D * factor}


@pytest.mark.parametrize("source", check.SOURCES)
@pytest.mark.parametrize("fid", R3)
@pytest.mark.parametrize("side", ["min", "max"])
def test_r3_at_the_limit_passes_one_ulp_past_misses(source, fid, side):
    """Equality passes: the R3 figure exactly at its limit at every corner passes; one ulp past
    it at one corner misses."""
    bound = DS["figures"][fid][side]
    res = _res()
    for c in CORNERS:
        _set(res, source, c, fid, bound)
    rep = synth.evaluate(DS, res)
    assert rep["pass"], rep["problems"]
    past = math.nextafter(bound, math.inf if side == "max" else -math.inf)
    _set(res, source, CORNERS[1], fid, past)
    _only_miss(synth.evaluate(DS, res), fid, source, CORNERS[1])


# ---------------------------------------------------------------- R4 just past the limit

@pytest.mark.parametrize("source", check.SOURCES)
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("fid", R4)
def test_r4_just_past_misses_there_only(source, corner, fid):
    """A start-up of ramp + 20.001 us at one corner misses there only; ramp + 20 us passes."""
    ramp = float(fid[len("startup_us_ramp"):-len("us")])
    res = _res()
    _set(res, source, corner, fid, ramp + 20.0)
    rep = synth.evaluate(DS, res)
    assert rep["pass"], rep["problems"]
    _set(res, source, corner, fid, ramp + 20.001)
    rep = synth.evaluate(DS, res)
    _only_miss(rep, fid, source, corner)
    assert rep["figures"][fid]["worst"][source]["high"] == {"corner": corner, "value": ramp + 20.001}


def test_r4_never_settled_value_is_a_miss_with_its_value():
    """A reference that never settles gives the whole simulated time (ramp + 25 us): a MISS
    whose value the report shows, not an absent figure."""
    res = _res()
    fid = "startup_us_ramp1us"
    t_end = 1 + SZ.bench_context()["r4_after_us"]
    _set(res, "extracted", CORNERS[2], fid, t_end)
    rep = synth.evaluate(DS, res)
    _only_miss(rep, fid, "extracted", CORNERS[2])
    assert rep["figures"][fid]["values"]["extracted"][CORNERS[2]] == t_end


# ---------------------------------------------------------------- cross-checks just outside

def _outside(value, tol, side):
    """A cross-check value x just outside tol on one side (value/x just below lo or just above
    hi; value - x just past -a or +a), and one just inside."""
    eps = 1e-6
    if tol[0] == "ratio":
        r = tol[1] if side == "low" else tol[2]
        return value / (r * (1 - eps if side == "low" else 1 + eps)), \
            value / (r * (1 + eps if side == "low" else 1 - eps))
    a = tol[1]
    sign = 1 if side == "low" else -1     # low: value below x by more than a
    return value + sign * a * (1 + eps), value + sign * a * (1 - eps)


@pytest.mark.parametrize("source", check.SOURCES)
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("fid", list(DS["figures"]))
@pytest.mark.parametrize("side", ["low", "high"])
def test_crosscheck_just_outside_disagrees_there_only(source, corner, fid, side):
    """Each figure's cross-check value just outside its tolerance at one corner (each side) is a
    DISAGREE there only; just inside it agrees."""
    tol = check.crosscheck_tol(fid, DS["figures"][fid])
    v = BASE[corner][0][fid]
    x_out, x_in = _outside(v, tol, side)
    res = _res()
    _set(res, source, corner, fid, v, cross=x_in)
    rep = synth.evaluate(DS, res)
    assert rep["pass"], rep["problems"]
    _set(res, source, corner, fid, v, cross=x_out)
    _only_miss(synth.evaluate(DS, res), fid, source, corner, kind="DISAGREE")


# ---------------------------------------------------------------- worst values in either order

@pytest.mark.parametrize("source", check.SOURCES)
@pytest.mark.parametrize("perm", list(itertools.permutations(range(3))))
def test_r3_worst_low_and_high_in_either_order(source, perm):
    """The report's worst low and high of an R3 figure name the corner that holds the lowest and
    the highest value, whichever corner that is (every arrangement of three unequal values)."""
    fid = R3[0]
    vals = [D * 0.87, D * 1.0, D * 1.14]
    res = _res()
    for c, k in zip(CORNERS, perm):
        _set(res, source, c, fid, vals[k])
    rep = synth.evaluate(DS, res)
    assert rep["pass"], rep["problems"]
    w = rep["figures"][fid]["worst"][source]
    low_c = CORNERS[perm.index(0)]
    high_c = CORNERS[perm.index(2)]
    assert w == {"low": {"corner": low_c, "value": vals[0]}, "high": {"corner": high_c, "value": vals[2]}}
    wa = rep["figures"][fid]["worst_all"]
    assert wa["low"] == {"where": f"{source}:{low_c}", "value": vals[0]}
    assert wa["high"] == {"where": f"{source}:{high_c}", "value": vals[2]}


@pytest.mark.parametrize("order", [0, 1])
def test_worst_functions_two_unequal_values_in_both_orders(order):
    """worst_low / worst_high pick the lower / higher of two unequal values given in either order."""
    pairs = [(CORNERS[0], D * 0.9), (CORNERS[1], D * 1.1)]
    vals = dict(pairs if order == 0 else pairs[::-1])
    assert check.worst_low(vals) == (CORNERS[0], D * 0.9)
    assert check.worst_high(vals) == (CORNERS[1], D * 1.1)
    w = check.worst_for_limit(vals, *check.figure_limits(R3[0], DS["figures"][R3[0]]))
    assert w == {"low": (CORNERS[0], D * 0.9), "high": (CORNERS[1], D * 1.1)}
