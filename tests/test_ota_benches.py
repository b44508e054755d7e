"""The OTA's benches at the typical corner, run into a temporary build folder (netlist + sim, one
corner, two ngspice runs at a time): each figure against its independent route, tightly enough to
catch a factor of 2, a swapped edge or sense, and min for max; the result file's layout."""
import json
import math

import pytest

from oxstep import bench, kit, measure, netlist

TT = "mos_tt-cap_typ-res_typ"


@pytest.fixture(scope="module")
def result(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    old = kit.os.environ.get("OXSTEP_BUILD")
    kit.os.environ["OXSTEP_BUILD"] = str(build)
    try:
        assert netlist.step("ota") == 0
        assert bench.step("ota", source="schematic", form="short", jobs=2, only=[TT]) == 0
        data = json.loads((build / "ota" / "results" / "schematic" / f"{TT}.json").read_text())
    finally:
        if old is None:
            kit.os.environ.pop("OXSTEP_BUILD")
        else:
            kit.os.environ["OXSTEP_BUILD"] = old
    data["_build"] = build
    return data


def fx(result, fid):
    return result["figures"][fid], result["crosscheck"][fid]


def test_result_file_layout(result):
    assert result["block"] == "ota" and result["source"] == "schematic" and result["corner"] == TT
    assert sorted(result["run"]["benches"]) == ["ac", "cmfb", "dc", "loop1", "loopb", "step", "supply"]
    assert result["run"]["netlist"].endswith("ota.spice")
    for fid in ("dc_gain_db", "ugf_mhz", "phase_margin_deg", "settling_ns", "slew_v_per_us",
                "swing_vpk_diff", "cm_error_mv", "supply_current_ua"):
        v, x = fx(result, fid)
        assert math.isfinite(v) and math.isfinite(x)


def test_gain_ac_against_dc_sweep(result):
    ac, dc = fx(result, "dc_gain_db")
    assert abs(ac - dc) <= 1.0          # a factor of 2 is 6 dB


def test_ugf_ac_against_step(result):
    ac, st = fx(result, "ugf_mhz")
    assert 0.8 <= st / ac <= 1.25


def test_phase_margin_ac_against_step(result):
    ac, st = fx(result, "phase_margin_deg")
    assert abs(ac - st) <= 10.0         # the two-pole model lumps the higher poles
    acb, stb = fx(result, "pm_beta_deg")
    assert abs(acb - stb) <= 10.0


def test_settling_against_ac_prediction(result):
    st, ac = fx(result, "settling_ns")
    assert 0.7 <= st / ac <= 1.6


def test_slew_against_currents_over_load(result):
    st, pred = fx(result, "slew_v_per_us")
    assert 0.7 <= st / pred <= 1.4


def test_swing_ac_against_dc_sweep(result):
    ac, dc = fx(result, "swing_vpk_diff")
    assert abs(ac - dc) <= 0.05


def test_cm_error_two_benches(result):
    a, b = fx(result, "cm_error_mv")
    # the two start from different input common modes (the integrator holds its input charge)
    assert abs(a - b) <= max(3.0, 0.3 * max(a, b))


def test_supply_current_op_against_transient_average(result):
    op, tr = fx(result, "supply_current_ua")
    assert abs(op - tr) <= 0.05 * op


def test_cmfb_settling_against_capacitor_ratio(result):
    """Within 1.5 clock periods of the charge-sharing prediction: a factor of 2 in the ratio
    C2/(C1+C2) moves the prediction by about 3 periods."""
    a, b = fx(result, "cmfb_settle_us")
    assert abs(a - b) <= 1.5 * 0.625


def test_cmfb_prediction_follows_the_ratio():
    """Unequal capacitors in both orders: a larger refresh capacitor C1 settles sooner."""
    ctx = {"cmfb_step_v": 0.05, "cmfb_tol_v": 0.001, "t_sample_ns": 297.5, "period_ns": 625.0}

    def devs(c1, c2):
        return [{"kind": "cmim", "group": "cmfb_c1", "w_um": c1, "l_um": c1},
                {"kind": "cmim", "group": "cmfb_c2", "w_um": c2, "l_um": c2}]
    equal = bench.cmfb_settle_predicted_us(devs(7.1, 7.1), ctx)
    assert equal == pytest.approx((297.5 + 6 * 625) / 1e3)          # r = 1/2: ln 50 / ln 2 -> 6
    big_c1 = bench.cmfb_settle_predicted_us(devs(10.0, 5.0), ctx)  # r = 1/5 -> 3 periods
    big_c2 = bench.cmfb_settle_predicted_us(devs(5.0, 10.0), ctx)  # r = 4/5 -> 18 periods
    assert big_c1 == pytest.approx((297.5 + 3 * 625) / 1e3)
    assert big_c2 == pytest.approx((297.5 + 18 * 625) / 1e3)
    with pytest.raises(measure.MeasureError):
        bench.cmfb_settle_predicted_us(devs(7.1, 7.1)[:1], ctx)


def test_sense_of_the_outputs(result):
    """outp follows inp: the DC transfer rises, and the step bench's first step raises vod."""
    build = result["_build"]
    d = measure.load_wrdata(build / "ota" / "sim" / "schematic" / TT / "dc" / "dc.dat", ["vod", "vocm"])
    mid = len(d["x"]) // 2
    assert d["vod"][mid + 5] > d["vod"][mid - 5]
    s = measure.load_wrdata(build / "ota" / "sim" / "schematic" / TT / "step" / "step.dat",
                            ["vod", "vocm", "phi1"])
    ctx = bench.load_sizing("ota").bench_context()
    t0, t1 = ctx["step_windows_ns"][0]
    up = measure.final_value(s["x"], s["vod"], t1 * 1e-9, 100e-9)
    assert up == pytest.approx(0.4, rel=0.05)


def test_the_budget_is_met_at_the_typical_corner(result):
    """The figure check proper is oxstep.check; this keeps the limits' sides honest here too."""
    import yaml
    ds = yaml.safe_load((kit.REPO / "blocks" / "ota" / "datasheet.yaml").read_text())
    misses = []
    for fid, f in ds["figures"].items():
        v = result["figures"][fid]
        if "min" in f and v < f["min"]:
            misses.append(f"{fid} {v} < {f['min']}")
        if "max" in f and v > f["max"]:
            misses.append(f"{fid} {v} > {f['max']}")
    assert not misses
