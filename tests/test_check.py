"""The figure check (oxstep/check.py) on the made-up block in tests/cases/check: limits at and just
past each bound, one corner past a limit while the others pass, cross-checks just past their
tolerance on each side, missing and garbled inputs, the DRC/LVS/PEX gates, reports and results of
other files refused, and the worst-value reductions in both orders."""
import json
import math
import shutil
import sys
from pathlib import Path

import pytest

from oxstep import check, kit

CASE = Path(__file__).parent / "cases" / "check"
sys.path.insert(0, str(CASE))
import files  # noqa: E402
CORNERS = [kit.corner_name(c) for c in kit.SHORT_CORNERS]
INF = math.inf


class Case:
    def __init__(self, root):
        self.root = root
        shutil.copytree(CASE / "blocks", root / "blocks")
        shutil.copytree(CASE / "outputs", root / "build")
        self.bdir = root / "build" / "demo"
        files.write(self.bdir)

    def result_path(self, source, corner):
        return self.bdir / "results" / source / f"{corner}.json"

    def edit_result(self, source, corner, fn):
        p = self.result_path(source, corner)
        d = json.loads(p.read_text())
        fn(d)
        p.write_text(json.dumps(d))

    def set_value(self, source, corner, fid, value, cross="same"):
        """The figure's value; its cross-check value too (equal unless cross is given)."""
        def edit(d):
            d["figures"][fid] = value
            if cross is not None:
                d["crosscheck"][fid] = value if cross == "same" else cross
        self.edit_result(source, corner, edit)

    def set_cross(self, source, corner, fid, value):
        self.edit_result(source, corner, lambda d: d["crosscheck"].__setitem__(fid, value))

    def identity(self, name):
        """The identity fields of the committed report `name` (block, files and their hashes)."""
        d = json.loads((CASE / "outputs" / "demo" / name / f"{name}.json").read_text())
        return {k: v for k, v in d.items() if k in ("block", "top", "override", "gds_sha256",
                                                    "netlist_sha256")}

    def write_gate(self, name, data, identity=True):
        """A gate report; a mapping gets the committed report's identity fields unless it names
        its own (identity=False writes it as given)."""
        p = self.bdir / name / f"{name}.json"
        if isinstance(data, dict) and identity:
            data = {**self.identity(name), **data}
        p.write_text(data if isinstance(data, str) else json.dumps(data))

    def run(self, form="short", **kw):
        return check.run("demo", form, blocks_dir=self.root / "blocks", build_dir=self.root / "build", **kw)


@pytest.fixture
def case(tmp_path):
    return Case(tmp_path)


def test_case_passes(case):
    rep = case.run()
    assert rep["pass"], rep["problems"]
    assert rep["problems"] == []


def test_step_honours_build_env(case, monkeypatch, capsys):
    monkeypatch.setenv("OXSTEP_BUILD", str(case.root / "build"))
    assert kit.build_root() == case.root / "build"
    assert check.step("demo", "short", blocks_dir=case.root / "blocks") == 0
    out = json.loads((case.bdir / "check.json").read_text())
    assert out["pass"] is True
    assert "CHECK demo: PASS" in capsys.readouterr().out
    case.set_value("schematic", CORNERS[0], "gain_db", 59.0)
    assert check.step("demo", "short", blocks_dir=case.root / "blocks") == 1
    assert json.loads((case.bdir / "check.json").read_text())["pass"] is False
    case.set_value("schematic", CORNERS[0], "gain_db", 65.0)
    case.result_path("extracted", CORNERS[1]).unlink()
    assert check.step("demo", "short", blocks_dir=case.root / "blocks") == 2
    case.set_value("schematic", CORNERS[0], "gain_db", 59.0)
    assert check.step("demo", "short", blocks_dir=case.root / "blocks") == 1


# ---------------------------------------------------------------- judge at and just past each bound

@pytest.mark.parametrize("lo,hi,at,toward", [
    (60, None, 60, -INF),      # min limit, lower side
    (None, 120, 120, INF),     # max limit, upper side
    (-20, 20, -20, -INF),      # two-sided, lower side
    (-20, 20, 20, INF),        # two-sided, upper side
    (-50.5, None, -50.5, -INF),
    (None, -50, -50, INF),
])
def test_judge_at_and_just_past(lo, hi, at, toward):
    assert check.judge(at, lo, hi)[0] is True
    assert check.judge(float(at), lo, hi)[0] is True
    assert check.judge(math.nextafter(at, toward), lo, hi)[0] is False
    assert check.judge(math.nextafter(at, -toward), lo, hi)[0] is True


@pytest.mark.parametrize("v", [math.nan, math.inf, -math.inf, None, "65", True, [65]])
def test_judge_non_number_fails(v):
    assert check.judge(v, 60, None)[0] is False
    assert check.judge(v, None, 120)[0] is False


def test_judge_without_limit_fails():
    assert check.judge(1.0, None, None)[0] is False


# ---------------------------------------------------------------- over corners, each source

FIG_SIDES = [("gain_db", 60, -INF), ("idd_ua", 120, INF), ("vocm_mv", -20, -INF), ("vocm_mv", 20, INF)]


@pytest.mark.parametrize("source", check.SOURCES)
@pytest.mark.parametrize("fid,bound,toward", FIG_SIDES)
@pytest.mark.parametrize("corner", CORNERS)
def test_one_corner_just_past_fails(case, source, fid, bound, toward, corner):
    case.set_value(source, corner, fid, bound)
    rep = case.run()
    assert rep["pass"], rep["problems"]
    case.set_value(source, corner, fid, math.nextafter(bound, toward))
    rep = case.run()
    assert rep["pass"] is False
    f = rep["figures"][fid]
    assert f["pass"] is False
    assert f["verdicts"][source][corner] == "MISS"
    others = [(s, c) for s in check.SOURCES for c in CORNERS if (s, c) != (source, corner)]
    assert all(f["verdicts"][s][c] == "pass" for s, c in others)
    assert [p for p in rep["problems"] if "MISS" in p] and len(rep["problems"]) == 1
    side = "low" if toward < 0 else "high"
    assert f["worst"][source][side] == {"corner": corner, "value": math.nextafter(bound, toward)}


# ---------------------------------------------------------------- missing and garbled results

def _fails_at(rep, source, corner, fid=None):
    assert rep["pass"] is False
    figs = [fid] if fid else list(rep["figures"])
    for f in figs:
        assert rep["figures"][f]["pass"] is False
        assert rep["figures"][f]["verdicts"][source][corner].startswith("ERROR")


@pytest.mark.parametrize("source", check.SOURCES)
def test_missing_result_file_fails(case, source):
    case.result_path(source, CORNERS[1]).unlink()
    _fails_at(case.run(), source, CORNERS[1])


@pytest.mark.parametrize("text", ["", "{", '{"block": "demo", "figures": {"gain_db": 65.0,', "not json", "[]", "null"])
def test_garbled_result_fails(case, text):
    case.result_path("extracted", CORNERS[2]).write_text(text)
    _fails_at(case.run(), "extracted", CORNERS[2])


def test_missing_figure_fails(case):
    case.edit_result("schematic", CORNERS[0], lambda d: d["figures"].pop("idd_ua"))
    _fails_at(case.run(), "schematic", CORNERS[0], "idd_ua")


def test_missing_figures_mapping_fails(case):
    case.edit_result("schematic", CORNERS[0], lambda d: d.pop("figures"))
    _fails_at(case.run(), "schematic", CORNERS[0])


@pytest.mark.parametrize("raw", ["NaN", "Infinity", "-Infinity", "null", '"65.0"', "true", "[65.0]"])
def test_non_number_fails(case, raw):
    p = case.result_path("extracted", CORNERS[0])
    d = json.loads(p.read_text())
    text = json.dumps(d).replace('"gain_db": 64.5', f'"gain_db": {raw}')
    assert text != json.dumps(d)
    p.write_text(text)
    _fails_at(case.run(), "extracted", CORNERS[0], "gain_db")


@pytest.mark.parametrize("key,value", [("block", "ota"), ("source", "schematic"),
                                       ("corner", "mos_tt-cap_wcs-res_typ"), ("corner", None)])
def test_result_naming_another_run_fails(case, key, value):
    case.edit_result("extracted", CORNERS[1], lambda d: d.__setitem__(key, value))
    _fails_at(case.run(), "extracted", CORNERS[1])


def test_unknown_corner_file_fails(case):
    shutil.copy(case.result_path("schematic", CORNERS[0]), case.bdir / "results" / "schematic" / "mos_xx-cap_typ-res_typ.json")
    rep = case.run()
    assert rep["pass"] is False
    assert any("unknown corner" in p for p in rep["problems"])


def test_unknown_source_dir_fails(case):
    shutil.copytree(case.bdir / "results" / "schematic", case.bdir / "results" / "layout")
    rep = case.run()
    assert rep["pass"] is False
    assert any("unknown source" in p for p in rep["problems"])


def test_unknown_source_requested_fails(case):
    rep = case.run(sources=("schematic", "measured"))
    assert rep["pass"] is False


def test_full_form_without_full_results_fails(case):
    rep = case.run("full")
    assert rep["pass"] is False
    assert len(rep["corners"]) == 45


# ---------------------------------------------------------------- the datasheet's limits

def _edit_datasheet(case, fn):
    import yaml
    p = case.root / "blocks" / "demo" / "datasheet.yaml"
    d = yaml.safe_load(p.read_text())
    fn(d)
    p.write_text(yaml.safe_dump(d))


@pytest.mark.parametrize("fn", [
    lambda d: d["figures"]["gain_db"].pop("min"),
    lambda d: d["figures"]["idd_ua"].pop("max"),
    lambda d: d["figures"]["gain_db"].pop("unit"),
    lambda d: d["figures"]["gain_db"].__setitem__("min", "60"),
    lambda d: d["figures"]["gain_db"].__setitem__("min", None),
    lambda d: d["figures"]["idd_ua"].__setitem__("max", float("nan")),
    lambda d: d["figures"]["vocm_mv"].__setitem__("min", 30),
    lambda d: d["figures"].__setitem__("gain_db", "60 dB"),
    lambda d: d.__setitem__("figures", {}),
    lambda d: d.pop("figures"),
])
def test_garbled_limit_fails(case, fn):
    _edit_datasheet(case, fn)
    assert case.run()["pass"] is False


def test_missing_or_garbled_datasheet_fails(case):
    p = case.root / "blocks" / "demo" / "datasheet.yaml"
    p.write_text("figures: {gain_db: {min: 60\n")
    assert case.run()["pass"] is False
    p.unlink()
    assert case.run()["pass"] is False


# ---------------------------------------------------------------- DRC, LVS, PEX gates

@pytest.mark.parametrize("data", [
    {"errors_total": 1, "by_rule": {"M1.b": 1}},
    {"errors_total": 0, "by_rule": {"M1.b": 1}},
    {"errors_total": 2, "by_rule": {"M1.b": 1}},
    {"by_rule": {}},
    {"errors_total": 0},
    {"errors_total": "0", "by_rule": {}},
    {"errors_total": False, "by_rule": {}},
    {"errors_total": 0.0, "by_rule": {}},
    {"errors_total": -1, "by_rule": {"M1.b": -1}},
    {"errors_total": 0, "by_rule": []},
    {"errors_total": 0, "by_rule": {}, "pass": False},
    {"errors_total": 0, "by_rule": {}, "passed": False, "reason": "deck crashed"},
    [],
    "{",
    "",
])
def test_drc_gate_fails(case, data):
    case.write_gate("drc", data)
    rep = case.run()
    assert rep["pass"] is False and rep["gates"]["drc"]["ok"] is False
    if isinstance(data, dict):      # judged on its content, not refused for its identity
        assert "refused" not in rep["gates"]["drc"]["note"]


def test_drc_gate_pass_and_just_past():
    assert check.judge_drc({"errors_total": 0, "by_rule": {}})[0] is True
    assert check.judge_drc({"errors_total": 0, "by_rule": {"M1.b": 0}})[0] is True
    assert check.judge_drc({"errors_total": 1, "by_rule": {"M1.b": 1}})[0] is False


def test_missing_drc_fails(case):
    (case.bdir / "drc" / "drc.json").unlink()
    rep = case.run()
    assert rep["pass"] is False and rep["gates"]["drc"]["ok"] is False


@pytest.mark.parametrize("data", [
    {"match": False, "port_order_ok": True},
    {"match": True, "port_order_ok": False},
    {"match": True},
    {"port_order_ok": True},
    {"match": "true", "port_order_ok": True},
    {"match": 1, "port_order_ok": True},
    {"match": True, "port_order_ok": None},
    {"match": True, "port_order_ok": True, "pass": False},
    {"match": True, "port_order_ok": True, "passed": None},
    {"match": True, "port_order_ok": True, "details": {"property_errors": ["M1 W 1.0 vs 1.005"]}},
    {"match": True, "port_order_ok": True, "details": {"black_box": "layout circuit ota has no devices"}},
    [],
    "not json",
])
def test_lvs_gate_fails(case, data):
    case.write_gate("lvs", data)
    rep = case.run()
    assert rep["pass"] is False and rep["gates"]["lvs"]["ok"] is False
    if isinstance(data, dict):
        assert "refused" not in rep["gates"]["lvs"]["note"]


def test_missing_lvs_fails(case):
    (case.bdir / "lvs" / "lvs.json").unlink()
    rep = case.run()
    assert rep["pass"] is False and rep["gates"]["lvs"]["ok"] is False


@pytest.mark.parametrize("data", [{"route": ""}, {"route": "  "}, {"route": None}, {}, {"route": 1}, "{",
                                  {"route": "magic C", "pass": False}, {"route": "magic C", "pass": "true"},
                                  {"block": "demo", "pass": False, "route": None, "error": "magic crashed"}])
def test_pex_gate_fails(case, data):
    case.write_gate("pex", data)
    rep = case.run()
    assert rep["pass"] is False and rep["gates"]["pex"]["ok"] is False
    if isinstance(data, dict) and data.get("block", "demo") == "demo":
        assert "refused" not in rep["gates"]["pex"]["note"]


@pytest.mark.parametrize("name,data", [("drc", {"block": "ota", "errors_total": 0, "by_rule": {}}),
                                       ("lvs", {"block": "ota", "match": True, "port_order_ok": True}),
                                       ("pex", {"block": "ota", "route": "magic C"})])
def test_gate_report_of_another_block_fails(case, name, data):
    case.write_gate(name, dict(data, block="demo"))
    assert case.run()["pass"] is True
    case.write_gate(name, data)
    rep = case.run()
    assert rep["pass"] is False and rep["gates"][name]["ok"] is False


def test_gates_pass_with_own_pass_field():
    assert check.judge_drc({"errors_total": 0, "by_rule": {}, "pass": True})[0] is True
    assert check.judge_drc({"errors_total": 0, "by_rule": {}, "passed": True})[0] is True
    assert check.judge_lvs({"match": True, "port_order_ok": True, "pass": True})[0] is True
    assert check.judge_lvs({"match": True, "port_order_ok": True, "passed": True,
                            "details": {"property_errors": [], "problems": []}})[0] is True
    assert check.judge_pex({"route": "magic C+R", "pass": True})[0] is True


def test_missing_pex_fails(case):
    (case.bdir / "pex" / "pex.json").unlink()
    rep = case.run()
    assert rep["pass"] is False and rep["gates"]["pex"]["ok"] is False


# ---------------------------------------------------------------- worst-value reductions

@pytest.mark.parametrize("order", [["a", "b", "c"], ["c", "b", "a"], ["b", "a", "c"]])
def test_worst_reductions_both_orders(order):
    base = {"a": 1.0, "b": 5.0, "c": 3.0}
    vals = {k: base[k] for k in order}
    assert check.worst_low(vals) == ("a", 1.0)
    assert check.worst_high(vals) == ("b", 5.0)
    assert check.worst_for_limit(vals, 0, None) == {"low": ("a", 1.0)}
    assert check.worst_for_limit(vals, None, 9) == {"high": ("b", 5.0)}
    assert check.worst_for_limit(vals, 0, 9) == {"low": ("a", 1.0), "high": ("b", 5.0)}
    assert check.best_for_limit(vals, 0, None) == ("b", 5.0)
    assert check.best_for_limit(vals, None, 9) == ("a", 1.0)
    assert check.best_for_limit(vals, 0, 6) == ("c", 3.0)


def test_worst_reduction_rejects_non_numbers():
    for bad in ({}, {"a": math.nan}, {"a": None}, {"a": 1.0, "b": "2"}):
        with pytest.raises(check.CheckError):
            check.worst_low(bad)
        with pytest.raises(check.CheckError):
            check.worst_high(bad)


@pytest.mark.parametrize("first,second", [(61.0, 70.0), (70.0, 61.0)])
def test_report_worst_in_both_orders(case, first, second):
    # gain_db (min limit): worst is the lowest; idd_ua (max limit): worst is the highest
    case.set_value("schematic", CORNERS[0], "gain_db", first)
    case.set_value("schematic", CORNERS[1], "gain_db", second)
    case.set_value("schematic", CORNERS[2], "gain_db", 65.0)
    case.set_value("schematic", CORNERS[0], "idd_ua", first)
    case.set_value("schematic", CORNERS[1], "idd_ua", second)
    case.set_value("schematic", CORNERS[2], "idd_ua", 65.0)
    case.set_value("schematic", CORNERS[0], "vocm_mv", first - 65)
    case.set_value("schematic", CORNERS[1], "vocm_mv", second - 65)
    case.set_value("schematic", CORNERS[2], "vocm_mv", 0.5)
    rep = case.run()
    assert rep["pass"], rep["problems"]
    lo_c = CORNERS[0] if first < second else CORNERS[1]
    hi_c = CORNERS[1] if first < second else CORNERS[0]
    f = rep["figures"]
    assert f["gain_db"]["worst"]["schematic"] == {"low": {"corner": lo_c, "value": 61.0}}
    assert f["idd_ua"]["worst"]["schematic"] == {"high": {"corner": hi_c, "value": 70.0}}
    assert f["vocm_mv"]["worst"]["schematic"] == {"low": {"corner": lo_c, "value": -4.0},
                                                  "high": {"corner": hi_c, "value": 5.0}}
    assert f["gain_db"]["best"]["schematic"] == {"corner": hi_c, "value": 70.0}
    assert f["idd_ua"]["best"]["schematic"] == {"corner": lo_c, "value": 61.0}
    # over both sources: extracted gain_db at mos_ss is 61.5 (> 61.0), idd_ua at mos_ff 111 (> 70)
    assert f["gain_db"]["worst_all"]["low"] == {"where": f"schematic:{lo_c}", "value": 61.0}
    assert f["idd_ua"]["worst_all"]["high"] == {"where": f"extracted:{CORNERS[2]}", "value": 111.0}


def test_render_shows_miss_and_worst(case):
    case.set_value("extracted", CORNERS[1], "idd_ua", 121.0)
    text = check.render(case.run())
    assert "121 MISS" in text
    assert "high 121 at " + CORNERS[1] in text
    assert "CHECK demo: FAIL" in text


# ---------------------------------------------------------------- narrowed checks (planted-fault tests)

def test_figures_only_schematic(case):
    for g in ("drc", "lvs", "pex"):
        (case.bdir / g / f"{g}.json").unlink()
    shutil.rmtree(case.bdir / "results" / "extracted")
    assert case.run()["pass"] is False
    rep = case.run(sources=["schematic"], figures_only=True)
    assert rep["pass"], rep["problems"]
    assert rep["gates"] == {} and rep["scope"] == {"sources": ["schematic"], "gates": False, "signoff": False}
    case.set_value("schematic", CORNERS[2], "gain_db", math.nextafter(60, -INF))
    assert case.run(sources=["schematic"], figures_only=True)["pass"] is False


def test_full_check_scope_is_signoff(case):
    assert case.run()["scope"] == {"sources": ["schematic", "extracted"], "gates": True, "signoff": True}


@pytest.mark.parametrize("arg,want", [(None, ["schematic", "extracted"]), ("schematic", ["schematic"]),
                                      ("extracted,schematic", ["extracted", "schematic"])])
def test_parse_sources(arg, want):
    assert check.parse_sources(arg) == want


@pytest.mark.parametrize("arg", ["", "layout", "schematic,schematic", [], "schematic,measured"])
def test_parse_sources_bad(arg):
    with pytest.raises(check.CheckError):
        check.parse_sources(arg)


def test_step_with_unknown_source_fails(case, capsys):
    assert check.step("demo", "short", blocks_dir=case.root / "blocks", build_dir=case.root / "build",
                      sources="measured") == 2


def test_step_figures_only_via_cli_options(case, capsys):
    (case.bdir / "drc" / "drc.json").unlink()
    kw = dict(blocks_dir=case.root / "blocks", build_dir=case.root / "build")
    assert check.step("demo", "short", **kw) == 2
    assert check.step("demo", "short", sources="schematic", figures_only=True, **kw) == 0
    assert "partial check (not a sign-off)" in capsys.readouterr().out


# ---------------------------------------------------------------- reports and results of other files

@pytest.mark.parametrize("name,file", [("drc", "demo.gds"), ("lvs", "demo.gds"), ("lvs", "demo.cdl"),
                                       ("pex", "demo.gds")])
def test_gate_report_of_other_files_is_refused(case, name, file):
    assert case.run()["gates"][name]["ok"] is True
    (case.bdir / file).write_bytes(files.CONTENTS[file] + b"* one byte more\n")
    rep = case.run()
    g = rep["gates"][name]
    assert rep["pass"] is False and g["ok"] is False
    assert "refused" in g["note"] and "judged another" in g["note"], g["note"]


@pytest.mark.parametrize("name", ["drc", "lvs", "pex"])
def test_gate_report_whose_file_is_missing_is_refused(case, name):
    (case.bdir / "demo.gds").unlink()
    g = case.run()["gates"][name]
    assert g["ok"] is False and "file is missing" in g["note"]


@pytest.mark.parametrize("name", ["drc", "lvs"])
def test_override_report_in_the_blocks_folder_is_refused(case, name):
    case.write_gate(name, {**case.identity(name), **json.loads((case.bdir / name / f"{name}.json").read_text()),
                           "override": True}, identity=False)
    g = case.run()["gates"][name]
    assert g["ok"] is False and "override" in g["note"]


@pytest.mark.parametrize("name", ["drc", "lvs", "pex"])
def test_gate_report_without_identity_is_refused(case, name):
    d = json.loads((case.bdir / name / f"{name}.json").read_text())
    for k in ("gds_sha256", "block"):
        d2 = dict(d)
        d2.pop(k)
        case.write_gate(name, d2, identity=False)
        g = case.run()["gates"][name]
        assert g["ok"] is False and "refused" in g["note"], (k, g["note"])


def test_drc_report_of_another_top_cell_is_refused(case):
    case.write_gate("drc", {"top": "inv"})
    g = case.run()["gates"]["drc"]
    assert g["ok"] is False and "top cell" in g["note"]


@pytest.mark.parametrize("source,file", [("schematic", "demo.spice"), ("extracted", "pex/demo_pex.spice")])
def test_results_of_another_netlist_are_refused(case, source, file):
    (case.bdir / file).write_bytes(files.CONTENTS[file] + b"* edited\n")
    rep = case.run()
    assert rep["pass"] is False
    other = [s for s in check.SOURCES if s != source][0]
    for f in rep["figures"].values():
        assert all(v.startswith("ERROR") for v in f["verdicts"][source].values())
        assert all(v == "pass" for v in f["verdicts"][other].values())
    assert any("simulated another netlist" in p for p in rep["problems"])
    (case.bdir / file).unlink()
    assert any("netlist is missing" in p for p in case.run()["problems"])


# ---------------------------------------------------------------- cross-checks judged at every corner

# (figure, value, cross-check value at the tolerance's bound, direction that takes it just past)
XSIDES = [("gain_db", 65.0, 64.0, "cross_down"),      # abs 1 dB: value - x = +1
          ("gain_db", 65.0, 66.0, "cross_up"),        # value - x = -1
          ("idd_ua", 105.0, 100.0, "value_up"),       # ratio 1.05
          ("idd_ua", 95.0, 100.0, "value_down"),      # ratio 0.95
          ("vocm_mv", 1.25, 1.0, "value_up"),         # ratio 1.25
          ("vocm_mv", 0.8, 1.0, "value_down")]        # ratio 0.8


@pytest.mark.parametrize("source", check.SOURCES)
@pytest.mark.parametrize("fid,value,cross,past", XSIDES)
@pytest.mark.parametrize("corner", CORNERS)
def test_one_crosscheck_just_past_its_tolerance_fails(case, source, fid, value, cross, past, corner):
    case.set_value(source, corner, fid, value, cross=cross)
    rep = case.run()
    assert rep["pass"], rep["problems"]
    assert rep["figures"][fid]["xverdicts"][source][corner] == "agree"
    if past == "cross_down":
        cross = math.nextafter(cross, -INF)
    elif past == "cross_up":
        cross = math.nextafter(cross, INF)
    else:   # the next floats until the ratio itself moves past the bound (division rounds)
        toward = INF if past == "value_up" else -INF
        r0 = value / cross
        while value / cross == r0:
            value = math.nextafter(value, toward)
    case.set_value(source, corner, fid, value, cross=cross)
    rep = case.run()
    f = rep["figures"][fid]
    assert rep["pass"] is False and f["pass"] is False and rep["misses"] == 1
    assert f["verdicts"][source][corner] == "pass"           # the limit itself is met
    assert f["xverdicts"][source][corner] == "DISAGREE"
    others = [(s, c) for s in check.SOURCES for c in CORNERS if (s, c) != (source, corner)]
    assert all(f["xverdicts"][s][c] == "agree" for s, c in others)
    assert len(rep["problems"]) == 1 and "DISAGREE" in rep["problems"][0]


def test_step_exit_1_on_a_disagreement(case):
    case.set_value("schematic", CORNERS[0], "gain_db", 65.0, cross=63.9)
    assert check.step("demo", "short", blocks_dir=case.root / "blocks", build_dir=case.root / "build",
                      quiet=True) == 1


@pytest.mark.parametrize("raw", [None, "NaN", "missing", "text"])
def test_missing_or_garbled_crosscheck_value_fails(case, raw):
    def edit(d):
        if raw == "missing":
            d["crosscheck"].pop("idd_ua")
        else:
            d["crosscheck"]["idd_ua"] = {"NaN": math.nan, "text": "100"}.get(raw)
    case.edit_result("extracted", CORNERS[2], edit)
    rep = case.run()
    f = rep["figures"]["idd_ua"]
    assert rep["pass"] is False and f["pass"] is False
    assert f["xverdicts"]["extracted"][CORNERS[2]].startswith("ERROR")
    assert f["verdicts"]["extracted"][CORNERS[2]] == "pass"


def _set_tol(case, fid, tol):
    import yaml
    p = case.root / "blocks" / "demo" / "datasheet.yaml"
    d = yaml.safe_load(p.read_text())
    if tol is None:
        d["figures"][fid].pop("crosscheck_tol")
    else:
        d["figures"][fid]["crosscheck_tol"] = tol
    p.write_text(yaml.safe_dump(d))


@pytest.mark.parametrize("tol", [None, {}, {"abs": -1}, {"abs": "1"}, {"ratio": [1.1, 1.2]},
                                 {"ratio": [0.9]}, {"ratio": [0, 1.1]}, {"rel": 0.1},
                                 {"abs": 1, "ratio": [0.9, 1.1]}])
def test_missing_or_garbled_tolerance_fails(case, tol):
    _set_tol(case, "idd_ua", tol)
    rep = case.run()
    assert rep["pass"] is False and rep["figures"]["idd_ua"]["pass"] is False
    assert any("crosscheck_tol" in p for p in rep["problems"])


@pytest.mark.parametrize("fid,loose,tight", [
    ("gain_db", {"abs": 6.03}, {"abs": 6.02}),                                  # dB: 20 log10 2
    ("idd_ua", {"ratio": [0.5, 1.05]}, {"ratio": [math.nextafter(0.5, 1), 1.05]}),
    ("idd_ua", {"ratio": [0.95, 2.0]}, {"ratio": [0.95, math.nextafter(2.0, 0)]}),
])
def test_tolerance_that_cannot_catch_a_factor_of_two_fails(case, fid, loose, tight):
    _set_tol(case, fid, tight)
    assert case.run()["pass"] is True
    _set_tol(case, fid, loose)
    rep = case.run()
    assert rep["pass"] is False
    assert all(x.startswith("ERROR: tolerance too loose") for s in check.SOURCES
               for x in rep["figures"][fid]["xverdicts"][s].values())


def test_abs_tolerance_checked_against_each_cross_check_value(case):
    """vocm_mv with {abs: 0.5}: a factor of 2 of x = 1.0 is 0.5 away, so that corner's tolerance is
    too loose, while at x = 8 it is not; one corner at 1.0 fails alone."""
    _set_tol(case, "vocm_mv", {"abs": math.nextafter(0.5, 0)})
    assert case.run()["pass"] is True
    _set_tol(case, "vocm_mv", {"abs": 0.5})
    rep = case.run()
    xv = rep["figures"]["vocm_mv"]["xverdicts"]
    bad = [(s, c) for s in check.SOURCES for c in CORNERS if xv[s][c] != "agree"]
    assert bad == [("schematic", CORNERS[0])], xv


@pytest.mark.parametrize("cross,ok", [(0.0, False), (-1.0, False), (1.0, True)])
def test_ratio_needs_a_nonzero_cross_check_of_the_same_sign(case, cross, ok):
    case.set_value("schematic", CORNERS[1], "vocm_mv", 1.0, cross=cross)
    assert case.run()["pass"] is ok


def test_agree_and_factor_two_functions():
    assert check.agree(2.0, 1.0, ("abs", 1.0))[0] is True
    assert check.agree(math.nextafter(2.0, 3), 1.0, ("abs", 1.0))[0] is False
    assert check.agree(1.25, 1.0, ("ratio", 0.8, 1.25))[0] is True
    assert check.agree(math.nextafter(1.25, 2), 1.0, ("ratio", 0.8, 1.25))[0] is False
    assert check.catches_factor_two(64.0, ("abs", 6.0), "dB") is True
    assert check.catches_factor_two(64.0, ("abs", 6.03), "dB") is False
    assert check.catches_factor_two(4.0, ("abs", 1.99), "us") is True
    assert check.catches_factor_two(4.0, ("abs", 2.0), "us") is False


def test_render_prints_each_crosscheck_value_and_verdict(case):
    case.set_value("extracted", CORNERS[1], "idd_ua", 100.0, cross=90.0)
    text = check.render(case.run())
    assert "cross-checks" in text and "90 DISAGREE" in text and "100.5 agree" in text
    assert "DISAGREES with its cross-check" in text
