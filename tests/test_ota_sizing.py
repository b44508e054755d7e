"""blocks/ota/sizing.py: the committed datasheet.yaml is what the sizing generates; the device list
obeys the flow's rules; the derivation's arithmetic; the device checker rejects planted faults."""
import copy
import importlib.util
import math
from pathlib import Path

import pytest
import yaml

REPO = Path(__file__).resolve().parent.parent
OTA = REPO / "blocks" / "ota"
FIG_IDS = ["dc_gain_db", "ugf_mhz", "phase_margin_deg", "settling_ns", "slew_v_per_us",
           "swing_vpk_diff", "cm_error_mv", "supply_current_ua"]


@pytest.fixture(scope="module")
def sz():
    spec = importlib.util.spec_from_file_location("ota_sizing_s", OTA / "sizing.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_committed_datasheet_equals_generated(sz, tmp_path):
    committed = (OTA / "datasheet.yaml").read_text()
    gen = sz.write_datasheet(tmp_path / "ds.yaml").read_text()
    assert committed == gen, "run `python3 blocks/ota/sizing.py` and commit datasheet.yaml"
    assert yaml.safe_load(committed) == yaml.safe_load(yaml.safe_dump(sz.datasheet(), sort_keys=False))


def test_datasheet_figures_have_limits_benches_crosschecks_derivations(sz):
    ds = sz.datasheet()
    for fid in FIG_IDS:
        f = ds["figures"][fid]
        assert f["unit"] and f["bench"] and f["crosscheck"] and f["derivation"] and f["description"]
        assert ("min" in f) or ("max" in f)
    for key in ("vdd_v", "temp_c", "corners", "load_ac_ff_per_output", "feedback_factor",
                "input_common_mode_v", "ibias_ua"):
        assert key in ds["conditions"]
    assert set(ds["benches"]) == {p.name[:-7] for p in (OTA / "benches").glob("*.cir.j2")}


def test_budget_follows_from_the_specification(sz):
    """The block's limits computed here from the specification's numbers (independently of the
    derivation's code): swing = R1's level + the margin; CM error = its share of each output's
    margin; supply = its share of R5; settling within one phase; the two OTAs inside R5."""
    f = sz.datasheet()["figures"]
    assert f["swing_vpk_diff"]["min"] == pytest.approx(0.4 + sz.SWING_MARGIN_V)
    assert f["cm_error_mv"]["max"] == pytest.approx(sz.CM_SHARE_OF_SWING_MARGIN * sz.SWING_MARGIN_V / 2 * 1e3)
    assert f["supply_current_ua"]["max"] == pytest.approx(sz.OTA_SHARE_OF_R5 * 400)
    assert 2 * f["supply_current_ua"]["max"] < 400
    assert f["settling_ns"]["max"] <= 1e9 / 1.6e6 / 2
    assert f["phase_margin_deg"]["min"] >= 60 and f["pm_beta_deg"]["min"] >= 60
    # the bounds the earlier version of this test held
    assert f["dc_gain_db"]["min"] >= 60
    assert 10 <= f["ugf_mhz"]["min"] <= 40
    # gain and UGF, computed here on their own. The limits: the first derivation, before B3 was
    # sized (Table 3.10's ratios unscaled, C_u 100 fF; integrator 1: feedback CD, inputs CJ and
    # CC, load CA; integrator 2: feedback CB, inputs CA and CF, load CC and the output). The need:
    # B3's drawn capacitors. Both: R2's 3 % times the finite gain's 2/3 share against dQ/Q =
    # Q/(omega0 T) * sum((1-beta)/beta)/A, Q = 5, omega0 T = 2 pi/16; UGF = f_cl/beta of the
    # slower integrator, f_cl from 0.1 % settling in half a phase
    cp = 30.0 + 20.0
    cm = 2 * 7.1 ** 2 * 1.5
    r = {"CA": 5.194, "CB": 12.749, "CC": 1.0, "CD": 2.574, "CF": 1.014, "CJ": 2.0}
    r = {k: v * 100.0 for k, v in r.items()}
    first = [(r["CD"], r["CJ"] + r["CC"], r["CA"] + 30 + cm), (r["CB"], r["CA"] + r["CF"], r["CC"] + 200 + 30 + cm)]
    c = _b3_caps()
    drawn = [(c["CD"], c["CJ4"] + c["CA"], c["CC"] + 30 + cm), (c["CB"] + c["CF"], c["CC"], 200 + 30 + cm)]
    tph = 1e9 / 1.6e6 / 2 - 10.0
    f_cl = 1e3 / (2 * math.pi * 0.5 * tph / math.log(1000))

    def gain_and_ugf(integrators):
        betas = [cf / (cf + cin + cp) for cf, cin, _ in integrators]
        slow = max(zip(betas, integrators), key=lambda x: (x[1][2] + x[1][0] * (1 - x[0])) / x[0])
        a_min = 5.0 / (2 * math.pi / 16) * sum((1 - b) / b for b in betas) / (0.03 * 2 / 3)
        return 20 * math.log10(a_min), f_cl / slow[0], betas
    g1, u1, b1 = gain_and_ugf(first)
    g2, u2, _ = gain_and_ugf(drawn)
    assert b1[0] == pytest.approx(0.4238, abs=5e-5)
    for fid, lim, need in (("dc_gain_db", g1, g2), ("ugf_mhz", u1, u2)):
        assert lim <= f[fid]["min"] < lim + 0.1, fid
        assert need <= f[fid]["need"]["min"] < need + 0.1, fid
        assert f[fid]["need"]["min"] < f[fid]["min"], fid       # the limit holds the need
    assert (f["dc_gain_db"]["min"], f["ugf_mhz"]["min"]) == (61.6, 17.2)
    # the need at commit d4aabd1's whole-cell counts (3.04 um cells: CD 75, CB 73, CC 31 ...)
    assert (f["dc_gain_db"]["need"]["min"], f["ugf_mhz"]["need"]["min"]) == (56.2, 11.4)


def test_first_derivation_stops_when_it_would_move_a_limit(sz, monkeypatch):
    """The limits of dc_gain_db and ugf_mhz come from the first derivation; a change of its
    inputs that would move them (here CD 5 % larger) stops the sizing."""
    assert sz.derive_first()["gain_min_db"] == 61.6
    ratios = dict(sz.FIRST_BUDGET["ratios"], CD=sz.FIRST_BUDGET["ratios"]["CD"] * 1.05)
    monkeypatch.setitem(sz.FIRST_BUDGET, "ratios", ratios)
    with pytest.raises(sz.SizingError, match="a limit never changes"):
        sz.derive_first()


def test_iref_figures_keep_the_limits_of_their_quantity(sz):
    """Each figure of the ac_iref bench (the OTA biased from B1) has the limit of the OTA's figure
    for the same quantity, and a cross-check tolerance that holds B1's spread of its current yet
    rejects a factor of 2."""
    from oxstep import check
    f = sz.datasheet()["figures"]
    iref = [k for k in f if k.endswith("_iref")]
    assert sorted(iref) == sorted(f"{b}_iref" for b in ("dc_gain_db", "ugf_mhz", "phase_margin_deg",
                                                          "pm_beta_deg", "supply_current_ua",
                                                          "swing_vpk_diff"))
    lo, hi = sz.IREF_SPREAD_UA
    for k in iref:
        base = f[k[:-len("_iref")]]
        assert {x: f[k].get(x) for x in ("unit", "min", "max", "need")} == \
            {x: base.get(x) for x in ("unit", "min", "max", "need")}, k
        assert f[k]["bench"].startswith("ac_iref") and f[k]["derivation"] and f[k]["description"]
        tol = check.crosscheck_tol(k, f[k])
        x = 60.0 if f[k]["unit"] in ("dB", "deg") else 30.0
        assert check.catches_factor_two(x, tol, f[k]["unit"]), k
        if tol[0] == "ratio":       # the currents' own spread passes
            assert tol[1] < lo / sz.IBIAS_UA and hi / sz.IBIAS_UA < tol[2], k


def test_switch_widths_meet_the_antenna_rule_with_the_margin(sz):
    """Each clock net's gates: ANTENNA_MARGIN x CLOCK_NET_METAL_UM2 / Ant.b's 200 at least."""
    need = sz.ANTENNA_MARGIN * sz.CLOCK_NET_METAL_UM2 / 200.0
    devs = sz.devices()
    for clk in ("phi1", "phi1b", "phi2", "phi2b"):
        area = sum(d["w_um"] * d["l_um"] for d in devs if d["kind"] != "cmim" and d["nets"]["g"] == clk)
        assert area >= need - 1e-9, (clk, area, need)


def _b3_caps():
    """B3's drawn capacitors per side (fF), read from blocks/biquad/sizing.py here on its own."""
    from oxstep import kit
    return {k: v["c_ff"] for k, v in kit.load_block_module("biquad", "sizing").capacitors().items()}


def test_budget_takes_b3s_capacitors_and_topology(sz):
    """Integrator 1: feedback CD, CJ4 and CA at its virtual ground, CC as load; integrator 2: CB
    and CF as feedback, CC at its virtual ground, the output as load (blocks/biquad/sizing.py's
    device list); integrator 2's phase 1 (CA sampling V2) is faster than the worst."""
    c = _b3_caps()
    d = sz.derive()
    cp = sz.C_PAR_VG_FF + sz.C_IN_OTA_FF
    cm = d["cmfb_load_ff"]
    from oxstep import kit
    assert d["c_unit_ff"] == kit.load_block_module("biquad", "sizing").unit_capacitor()["cu_ff"]
    assert (d["i1"]["cf"], d["i1"]["cin"], d["i1"]["cp"], d["i1"]["cl"]) == pytest.approx(
        (c["CD"], c["CJ4"] + c["CA"], cp, c["CC"] + sz.C_WIRE_OUT_FF + cm))
    assert (d["i2"]["cf"], d["i2"]["cin"], d["i2"]["cp"], d["i2"]["cl"]) == pytest.approx(
        (c["CB"] + c["CF"], c["CC"], cp, sz.C_EXT_LOAD_FF + sz.C_WIRE_OUT_FF + cm))
    hold = d["i2_hold"]
    assert (hold["cf"], hold["cin"], hold["cl"]) == pytest.approx(
        (c["CB"], 0.0, c["CA"] + sz.C_EXT_LOAD_FF + sz.C_WIRE_OUT_FF + cm / 2))
    assert hold["c_over_beta"] < d["worst"]["c_over_beta"]
    # the bench's integrator is the worst one's
    ctx = sz.bench_context()
    w = d["worst"]
    assert (ctx["cin_ff"], ctx["cf_ff"]) == pytest.approx((w["cin"], w["cf"]), abs=0.01)


@pytest.mark.parametrize("hold,ok", [(1000.0 * (1 - 1e-9), True), (1000.0, False),
                                     (1000.0 * (1 + 1e-9), False), (float("nan"), False)])
def test_hold_phase_must_be_faster_than_the_worst(sz, hold, ok):
    """Integrator 2's phase 1 against the worst phase-2 integrator: just below passes; equal,
    just above and an unreadable value fail."""
    worst, h = {"c_over_beta": 1000.0}, {"c_over_beta": hold}
    if ok:
        assert sz.check_hold_covered(worst, h)
    else:
        with pytest.raises(sz.SizingError, match="phase 1"):
            sz.check_hold_covered(worst, h)


def test_derivation_arithmetic(sz):
    d = sz.derive()
    for i in (d["i1"], d["i2"]):
        assert i["beta"] == pytest.approx(i["cf"] / (i["cf"] + i["cin"] + i["cp"]))
        assert i["cleff"] == pytest.approx(i["cl"] + i["cf"] * (1 - i["beta"]))
    # the worst integrator is the one with the larger C_Leff/beta (the slower one)
    slower = max((d["i1"], d["i2"]), key=lambda i: i["cleff"] / i["beta"])
    assert d["worst"] is slower
    # UGF from 0.1 % settling in half a phase
    tph = 1e9 / sz.FCLK_HZ / 2 - sz.T_NONOVERLAP_NS
    tau = 0.5 * tph / math.log(1000)
    assert d["ugf_min_mhz"] == pytest.approx(1e3 / (2 * math.pi * tau) / d["worst"]["beta"])
    assert d["slew_min"] == pytest.approx(0.4 / (0.2 * tph * 1e-3))
    assert 10 ** (d["gain_min_db"] / 20) >= d["a_min"]


def test_devices_follow_the_rules(sz):
    devs = sz.devices()
    pins = yaml.safe_load((OTA / "block.yaml").read_text())["pins"]
    used = {n for d in devs for n in d["nets"].values()}
    assert set(pins) <= used
    names = [d["name"] for d in devs]
    assert len(names) == len(set(names))
    for d in devs:
        assert d["kind"] in ("nmos", "pmos", "cmim")
        assert "m" not in d
        for k in ("w_um", "l_um"):
            assert abs(d[k] / 0.005 - round(d[k] / 0.005)) < 1e-6
        if d["kind"] == "cmim":
            assert set(d["nets"]) == {"top", "bot"}
        else:
            fw = d["w_um"] / d["ng"]
            assert fw >= 0.15 - 1e-9 and abs(fw / 0.005 - round(fw / 0.005)) < 1e-6
            assert d["nets"]["b"] == ("vdd" if d["kind"] == "pmos" else "vss")
        assert d["group"]


def test_core_is_symmetric(sz):
    by = {d["name"]: d for d in sz.devices()}
    for a, b in (("M1", "M2"), ("M3", "M4"), ("M5", "M6"), ("M7", "M8"), ("M9", "M10"),
                 ("M11", "M12"), ("C1P", "C1N"), ("C2P", "C2N")):
        assert (by[a]["w_um"], by[a]["l_um"], by[a]["ng"]) == (by[b]["w_um"], by[b]["l_um"], by[b]["ng"])


@pytest.mark.parametrize("edit,msg", [
    (lambda d: d.update(w_um=1.0021), "grid"),
    (lambda d: d.update(l_um=0.1), "L below"),
    (lambda d: d.update(ng=7), "finger"),
    (lambda d: d.update(ng=100), "finger"),
    (lambda d: d.update(kind="npn"), "kind"),
    (lambda d: d["nets"].pop("b"), "nets"),
])
def test_check_devices_rejects_planted_faults(sz, edit, msg):
    devs = copy.deepcopy(sz.devices())
    edit(devs[0])
    with pytest.raises(sz.SizingError, match=msg):
        sz.check_devices(devs)


def test_check_devices_rejects_duplicate_names(sz):
    devs = copy.deepcopy(sz.devices())
    devs[1]["name"] = devs[0]["name"]
    with pytest.raises(sz.SizingError, match="duplicate"):
        sz.check_devices(devs)


def test_cmfb_caps_follow_the_clock_coupling_budget(sz):
    cc = sz.cmfb_caps()
    # 2 C2 >= C_cc VDD / (share * CM_max), the side the smallest on its 0.05 um step
    need = sz.CLOCK_COUPLING_MAX_FF * sz.VDD / (sz.CM_SHARE_CLOCK * sz.CM_ERROR_MAX_MV * 1e-3)
    assert 2 * cc["c2_ff"] >= need
    smaller = cc["side_um"] - sz.CMIM_SIDE_STEP_UM
    assert 2 * smaller ** 2 * sz.CMIM_FF_PER_UM2 < need
    assert cc["cm_clock_mv"] <= sz.CM_SHARE_CLOCK * sz.CM_ERROR_MAX_MV
    by = {d["name"]: d for d in sz.devices()}
    for n in ("C1P", "C1N", "C2P", "C2N"):
        assert by[n]["w_um"] == by[n]["l_um"] == cc["side_um"]
    # the output load the budget uses is the drawn CMFB capacitors
    assert sz.derive()["cmfb_load_ff"] == pytest.approx(2 * cc["c2_ff"])


def test_switch_gates_are_clock_nets_and_pn_couples_are_pairs(sz):
    devs = sz.devices()
    for d in devs:
        if d["name"].startswith("MS"):
            assert d.get("net_class") == {"g": "clock"} and d["nets"]["g"].startswith("phi")
        else:
            assert "net_class" not in d
    groups = {}
    for d in devs:
        groups.setdefault(d["group"], []).append(d["name"])
    for g, names in groups.items():
        if g.startswith("cmfb"):
            assert len(names) == 2 and names[0].endswith("P") and names[1].endswith("N"), g
