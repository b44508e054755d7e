"""B1's R3 cross-check (sizing.predicted_current_ua: the loop equation on the corner's MOS table and
the corner's rppd sheet resistance, no bench run read) is independent of the bench and tight
enough to catch a swapped rppd corner, a halved or doubled output mirror, and min for max."""
import inspect

import pytest

from oxstep import check, kit

from cases.iref import synth

SZ = synth.sizing()
DS = synth.datasheet()
D = SZ.design_current_ua()
R3 = synth.r3_figures(DS)
RES = ["res_typ", "res_wcs", "res_bcs"]
# sheet resistance per rppd corner (the kit's measured values, ohm/sq): in weak inversion the
# current goes about as 1/R, so the corner's current ratio is about 260/rsh
RSH_KIT = {"res_typ": 260.0, "res_wcs": 286.0, "res_bcs": 234.0}


def _tol(fid):
    return check.crosscheck_tol(fid, DS["figures"][fid])


def test_typical_prediction_is_the_design_value():
    """At mos_tt, res_typ the cross-check is the design value itself."""
    assert SZ.predicted_current_ua("mos_tt", "res_typ") == D


@pytest.mark.parametrize("mos", kit.MOS_CORNERS)
def test_rppd_corner_moves_the_prediction_by_its_ratio(mos):
    """res_wcs (higher sheet resistance) gives a lower current, res_bcs a higher one, each by
    about the sheet resistances' ratio (within 2 %), and at mos_tt by the budget's rppd figures."""
    typ = SZ.predicted_current_ua(mos, "res_typ")
    wcs = SZ.predicted_current_ua(mos, "res_wcs")
    bcs = SZ.predicted_current_ua(mos, "res_bcs")
    assert wcs < typ < bcs
    for res, val in (("res_wcs", wcs), ("res_bcs", bcs)):
        ratio = val / typ
        assert ratio == pytest.approx(RSH_KIT["res_typ"] / RSH_KIT[res], rel=0.02), (mos, res, ratio)
    if mos == "mos_tt":
        lo, hi = DS["budget"]["rppd_pct"]
        assert 100 * (wcs / D - 1) == pytest.approx(lo, abs=0.006)
        assert 100 * (bcs / D - 1) == pytest.approx(hi, abs=0.006)


SWAPS = [(c, w) for c in kit.SHORT_CORNERS for w in RES if w != c[2]]


@pytest.mark.parametrize("corner,wrong", SWAPS, ids=[f"{kit.corner_name(c)}-as-{w}" for c, w in SWAPS])
def test_swapped_rppd_corner_is_rejected(corner, wrong):
    """A bench result at another rppd corner than the cross-check's (the same MOS corner) falls
    outside every R3 figure's tolerance, in either direction."""
    mos, _cap, res = corner
    x = SZ.predicted_current_ua(mos, res)
    v = SZ.predicted_current_ua(mos, wrong)
    for fid in R3:
        assert check.agree(x, x, _tol(fid))[0]
        assert not check.agree(v, x, _tol(fid))[0], (fid, v / x)
        assert not check.agree(x, v, _tol(fid))[0], (fid, x / v)


@pytest.mark.parametrize("corner", kit.SHORT_CORNERS, ids=kit.corner_name)
@pytest.mark.parametrize("fid", R3)
def test_halved_or_doubled_mirror_is_rejected(corner, fid):
    """An output mirror of half (or twice) its ratio gives value/2 (x2): rejected by the figure's
    tolerance; the tolerance also catches a factor of 2 as the check demands, and holds the
    errors the budget leaves out of the equation (supply, mirror: under 1 %)."""
    mos, _cap, res = corner
    x = SZ.predicted_current_ua(mos, res)
    tol = _tol(fid)
    assert not check.agree(x / 2, x, tol)[0]
    assert not check.agree(2 * x, x, tol)[0]
    assert check.catches_factor_two(x, tol, DS["figures"][fid]["unit"])
    for f in (0.99, 1.01):
        assert check.agree(x * f, x, tol)[0]


@pytest.mark.parametrize("corner,opposite", [(("mos_ss", "res_wcs"), ("mos_ff", "res_bcs")),
                                               (("mos_ff", "res_bcs"), ("mos_ss", "res_wcs"))])
def test_min_for_max_corner_is_rejected(corner, opposite):
    """The result of the opposite extreme CI corner (mos_ss-res_wcs against mos_ff-res_bcs and
    back) is rejected: a min/max mix-up of the corners shows."""
    x = SZ.predicted_current_ua(*corner)
    v = SZ.predicted_current_ua(*opposite)
    assert not check.agree(v, x, _tol(R3[0]))[0], v / x


def test_prediction_reads_no_bench_run():
    """The cross-check takes only the corner's names (no run, no result, no netlist);
    tests/test_iref_measure.py shows figures.figures gives it whatever the r3 bench measured."""
    assert list(inspect.signature(SZ.predicted_current_ua).parameters) == ["mos", "res"]


def test_prediction_depends_on_the_corner():
    """The cross-check differs between the CI corners (a constant would not catch a corner's
    error): each pair differs by more than the tolerance's width."""
    xs = {kit.corner_name(c): SZ.predicted_current_ua(c[0], c[2]) for c in kit.SHORT_CORNERS}
    vals = sorted(xs.values())
    for a, b in zip(vals, vals[1:]):
        assert b / a > 1.04
