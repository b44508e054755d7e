"""The OTA's benches at the typical corner, run into a temporary build folder (netlist + sim, one
corner, two ngspice runs at a time): the result file's layout and the netlist it names, each figure
against its independent route with the tolerance datasheet.yaml declares (the figure check judges
the same at every corner), the worse clock phase, the sense of the outputs, the CMFB prediction in
both orders, and the budget at the typical corner."""
import json
import math

import pytest

import yaml

from oxstep import bench, check, kit, measure, netlist

TT = "mos_tt-cap_typ-res_typ"
FIG = kit.load_block_module("ota", "figures")


@pytest.fixture(scope="module")
def result(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    old = kit.os.environ.get("OXSTEP_BUILD")
    kit.os.environ["OXSTEP_BUILD"] = str(build)
    try:
        assert netlist.step("iref") == 0       # ac_iref instantiates B1 (block.yaml uses)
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


def test_result_file_layout(result):
    assert result["block"] == "ota" and result["source"] == "schematic" and result["corner"] == TT
    assert sorted(result["run"]["benches"]) == ["ac", "ac_iref", "ac_phi2", "cmbal", "cmfb", "dc",
                                                "step", "supply", "tones", "tones_phi2"]
    assert result["run"]["netlist"].endswith("ota.spice")
    assert result["run"]["netlist_sha256"] == kit.sha256(result["_build"] / "ota" / "ota.spice")
    ds = yaml.safe_load((kit.REPO / "blocks" / "ota" / "datasheet.yaml").read_text())["figures"]
    assert set(result["figures"]) == set(ds) == set(result["crosscheck"])
    for fid in ds:
        assert math.isfinite(result["figures"][fid]) and math.isfinite(result["crosscheck"][fid])


def test_every_crosscheck_agrees_within_its_declared_tolerance(result):
    """The figure check judges this at every corner run; here at the typical corner, with the
    tolerance datasheet.yaml declares, which must also reject a factor of 2."""
    ds = yaml.safe_load((kit.REPO / "blocks" / "ota" / "datasheet.yaml").read_text())["figures"]
    for fid, entry in ds.items():
        tol = check.crosscheck_tol(fid, entry)
        v, x = result["figures"][fid], result["crosscheck"][fid]
        assert check.catches_factor_two(x, tol, entry["unit"]), fid
        assert check.agree(v, x, tol)[0], (fid, v, x, tol)


def test_worse_phase_is_reported(result):
    """The open-loop figures are the lower of the two static phases' AC results."""
    raw = result["run"]["raw"]
    for fid in ("dc_gain_db", "ugf_mhz", "phase_margin_deg", "pm_beta_deg"):
        assert result["figures"][fid] == min(raw["ac"][fid], raw["ac_phi2"][fid])
    # with the CMFB refresh capacitors on the outputs (phase 2) the UGF is lower
    assert raw["ac_phi2"]["ugf_mhz"] < raw["ac"]["ugf_mhz"]


def test_ac_iref_is_biased_from_b1(result):
    """ac_iref: B1's netlist (recorded with its SHA-256) in place of the ideal source; its current
    reaches the OTA's ibias pin; the deck is ac's but for the bias."""
    build = result["_build"]
    b1 = build / "iref" / "iref.spice"
    assert result["run"]["uses"] == {"iref": {"netlist": str(b1), "netlist_sha256": kit.sha256(b1)}}
    raw = result["run"]["raw"]["ac_iref"]
    # B1's output at the typical corner is near its 10 uA; the ideal source is gone
    assert 9.0 <= raw["ibias_ua"] <= 11.5 and 9.0 <= raw["iout2_ua"] <= 11.5
    deck = (build / "ota" / "sim" / "schematic" / TT / "ac_iref" / "ac_iref.cir").read_text()
    ac = (build / "ota" / "sim" / "schematic" / TT / "ac" / "ac.cir").read_text()
    assert "Iib1" in ac and "Iib1" not in deck
    assert f".include {build / 'iref' / 'iref.spice'}" in deck
    assert "XB1 iout1 iout2 vdd vss iref" in deck and "Vmib1 iout1 ibias1 0" in deck
    # the OTA's supply current counts its ibias current, as the ideal benches count their source
    assert result["figures"]["supply_current_ua_iref"] > raw["ibias_ua"]
    for fid in ("dc_gain_db", "ugf_mhz", "phase_margin_deg", "pm_beta_deg"):
        assert result["figures"][f"{fid}_iref"] == raw[fid]
        assert result["crosscheck"][f"{fid}_iref"] == result["run"]["raw"]["ac"][fid]


def test_cmfb_prediction_follows_the_ratio():
    """Unequal capacitors in both orders: a larger refresh capacitor C1 settles sooner."""
    ctx = {"cmfb_step_v": 0.05, "cmfb_tol_v": 0.001, "t_sample_ns": 297.5, "period_ns": 625.0}

    def devs(c1, c2):
        return [{"kind": "cmim", "group": "cmfb_c1", "w_um": c1, "l_um": c1},
                {"kind": "cmim", "group": "cmfb_c2", "w_um": c2, "l_um": c2}]
    equal = FIG.cmfb_settle_predicted_us(devs(7.1, 7.1), ctx)
    assert equal == pytest.approx((297.5 + 6 * 625) / 1e3)          # r = 1/2: ln 50 / ln 2 -> 6
    big_c1 = FIG.cmfb_settle_predicted_us(devs(10.0, 5.0), ctx)  # r = 1/5 -> 3 periods
    big_c2 = FIG.cmfb_settle_predicted_us(devs(5.0, 10.0), ctx)  # r = 4/5 -> 18 periods
    assert big_c1 == pytest.approx((297.5 + 3 * 625) / 1e3)
    assert big_c2 == pytest.approx((297.5 + 18 * 625) / 1e3)
    with pytest.raises(measure.MeasureError):
        FIG.cmfb_settle_predicted_us(devs(7.1, 7.1)[:1], ctx)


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


def test_wiring_caps_of_a_netlist(tmp_path):
    """Differential-mode capacitance per side: the coupling between the two nets of a pair twice
    on each side, every other capacitor on either net once, subnodes counted as their net; a
    netlist without capacitor elements gives 0."""
    p = tmp_path / "made_up_pex.spice"
    p.write_text("* made-up extracted netlist (test input)\n.subckt ota inp inn outp outn vss\n"
                 "C1 outp outn 10f\nC2 outp vss 3f\nC3 outn.t1 vss 5f\nC4 inp vss 2f\n"
                 "C5 a_1# a_2# 7f\nC6 inn.n2 outp 1f\n.ends\n")
    got = FIG.wiring_caps_ff(p, (("inp", "inn"), ("outp", "outn")))
    assert got[("outp", "outn")] == pytest.approx((2 * 2 * 10 + 3 + 5 + 1) / 2)
    assert got[("inp", "inn")] == pytest.approx((2 + 1) / 2)
    q = tmp_path / "made_up.spice"
    q.write_text("* made-up schematic netlist (test input)\n.subckt ota inp inn outp outn vss\n"
                 "XM1 outp inp vss vss sg13_lv_nmos w=1u l=1u ng=1\n.ends\n")
    assert FIG.wiring_caps_ff(q, (("inp", "inn"),)) == {("inp", "inn"): 0.0}


def test_bench_netlist_is_the_decks_first_include(tmp_path):
    run = tmp_path / "ac_phi2"
    run.mkdir()
    (run / "ac_phi2.cir").write_text("* deck\n.lib cornerMOSlv.lib mos_tt\n.include /x/ota_pex.spice\n"
                                     ".include /x/other.spice\n")
    assert str(FIG.bench_netlist({"run_dir": str(run)})) == "/x/ota_pex.spice"
    (run / "ac_phi2.cir").write_text("* deck without include\n")
    with pytest.raises(measure.MeasureError):
        FIG.bench_netlist({"run_dir": str(run)})


CAPS = {"cf": 1000.0, "cin": 500.0, "cp": 0.0, "cl": 500.0}


def _slower_closed_loop_pole(f_beta_mhz, pm_deg):
    """The same two-pole loop solved here another way: p2 and w_c from the margin, the closed
    loop's poles as the roots of s^2/p2 + s + w_c (numpy), the slower one's real part (rad/ns)."""
    import numpy as np
    w_b = 2 * math.pi * f_beta_mhz * 1e-3
    p2 = w_b * math.tan(math.radians(pm_deg))          # tan(pm) = 1/tan(90 - pm)
    w_c = w_b * math.hypot(1.0, w_b / p2)
    return min(abs(r.real) for r in np.roots([1 / p2, 1.0, w_c]))


@pytest.mark.parametrize("pm", [70.0, 76.0, 80.0, 85.0])
def test_closed_loop_tau_from_the_margin(pm):
    """tau of the slower closed-loop pole against the roots found by numpy; the loop model has
    |L| = 1 at w_beta and the margin asked there; with a margin near 90 deg tau tends to
    1/w_beta; at 80 deg the pole is 1.325 times w_beta (a factor of 2 would be far off)."""
    tau = FIG.closed_loop_tau_ns(20.0, pm)
    assert 1 / tau == pytest.approx(_slower_closed_loop_pole(20.0, pm), rel=1e-9)
    w_b = 2 * math.pi * 20e-3
    p2 = w_b * math.tan(math.radians(pm))
    w_c = w_b * math.hypot(1.0, w_b / p2)
    loop = w_c / (1j * w_b * (1 + 1j * w_b / p2))
    assert abs(loop) == pytest.approx(1.0) and 180 + math.degrees(math.atan2(loop.imag, loop.real)) == pytest.approx(pm)
    if pm == 80.0:
        assert w_b * tau == pytest.approx(1 / 1.325, rel=1e-3)
    assert FIG.closed_loop_tau_ns(20.0, 89.9999) == pytest.approx(1 / w_b, rel=1e-4)


@pytest.mark.parametrize("f,pm", [(20.0, 0.0), (20.0, 90.0), (20.0, float("nan")), (0.0, 80.0),
                                  (-1.0, 80.0)])
def test_closed_loop_tau_rejects_what_is_no_two_pole_loop(f, pm):
    with pytest.raises(measure.MeasureError):
        FIG.closed_loop_tau_ns(f, pm)


def test_settling_prediction_by_hand():
    """cf 1000, cin 500, cp 0, cl 500 fF, 15 uA, f_beta 20 MHz with 80 deg there, 0.4 V to
    0.1 %: the input step 0.8 V moves the virtual ground by 500*0.8/(1500 - 1000^2/1500) =
    0.48 V and the output the other way by 0.48*1000/1500 = 0.32 V: 0.72 V run; C' = 500 +
    1000/3 fF, SR = 18 V/us; tau of the slower closed-loop pole; slews (0.72 - SR tau)/SR, then
    tau ln(SR tau/0.72 mV)."""
    tau = 1 / _slower_closed_loop_pole(20.0, 80.0)
    sr = 15.0 / (500 + 1000 / 3) * 1e3
    want = (0.72 - sr * tau * 1e-3) / sr * 1e3 + tau * math.log(sr * tau * 1e-3 / 0.72e-3)
    got = FIG.settling_predicted_ns(20.0, 80.0, CAPS, 15.0, 0.4, 1e-3)
    assert got == pytest.approx(want, rel=1e-9)
    assert 63.8 < got < 64.4        # tau 6.006 ns: 33.99 ns slewing, 30.10 ns linear
    # linear only when the whole run is below SR tau: tau ln(1/tol)
    assert FIG.settling_predicted_ns(20.0, 80.0, CAPS, 1500.0, 0.4, 1e-3) == pytest.approx(tau * math.log(1000))


def test_settling_prediction_follows_its_inputs():
    """A factor of 2 in f_beta or the slew current moves the prediction well outside the
    figure's tolerance; a smaller margin (slower second pole) slows it; wiring capacitance at
    the outputs or at the virtual grounds only slows it (smaller beta, larger load), in both
    orders."""
    base = FIG.settling_predicted_ns(20.0, 80.0, CAPS, 15.0, 0.4, 1e-3)
    assert FIG.settling_predicted_ns(10.0, 80.0, CAPS, 15.0, 0.4, 1e-3) > 1.25 * base
    assert FIG.settling_predicted_ns(40.0, 80.0, CAPS, 15.0, 0.4, 1e-3) < 0.8 * base
    assert FIG.settling_predicted_ns(20.0, 80.0, CAPS, 7.5, 0.4, 1e-3) > 1.25 * base
    assert FIG.settling_predicted_ns(20.0, 85.0, CAPS, 15.0, 0.4, 1e-3) > base
    out_small = FIG.settling_predicted_ns(20.0, 80.0, CAPS, 15.0, 0.4, 1e-3, 0.0, 40.0)
    out_large = FIG.settling_predicted_ns(20.0, 80.0, CAPS, 15.0, 0.4, 1e-3, 0.0, 80.0)
    vg_small = FIG.settling_predicted_ns(20.0, 80.0, CAPS, 15.0, 0.4, 1e-3, 20.0, 0.0)
    vg_large = FIG.settling_predicted_ns(20.0, 80.0, CAPS, 15.0, 0.4, 1e-3, 40.0, 0.0)
    assert base < out_small < out_large and base < vg_small < vg_large
