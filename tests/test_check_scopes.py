"""oxstep/check.py on made-up blocks (tests/scopecase.py): one corner just past a max or a min
limit, stretch rows (judged and printed, gating nothing), reported figures (no limit, their
cross-check still judged), the worst and best values in both orders, block scopes (full,
schematic only, RTL), the RTL block's reports and --corners narrowing."""
import json
import math

import pytest

import scopecase
from oxstep import __main__ as cli
from oxstep import check

CORNERS = scopecase.CORNERS
SOURCES = scopecase.SOURCES
INF = math.inf


@pytest.fixture
def bl(tmp_path, monkeypatch):
    b = scopecase.Blocks(tmp_path)
    monkeypatch.setenv("OXSTEP_BLOCKS", str(b.blocks))
    monkeypatch.setenv("OXSTEP_BUILD", str(b.build))
    return b


@pytest.fixture
def tone(bl):
    return bl.analog()


def run(b, **kw):
    return check.run(b.name, "short", blocks_dir=b.blocks, build_dir=b.build, **kw)


def step(b, **kw):
    """check.step's exit status and the check.json it wrote (None when it wrote none)."""
    p = b.build / b.name / "check.json"
    p.unlink(missing_ok=True)
    rc = check.step(b.name, "short", blocks_dir=b.blocks, build_dir=b.build, quiet=True, **kw)
    return rc, (json.loads(p.read_text()) if p.is_file() else None)


def test_made_up_block_passes(tone):
    rc, rep = step(tone)
    assert rc == 0 and rep["pass"] is True, rep["problems"]
    assert rep["problems"] == [] and rep["scope"]["signoff"] is True
    assert set(rep["gates"]) == {"drc", "lvs", "pex"}
    assert all(s["met"] for s in rep["stretch"].values())


# ---------------------------------------------------------------- one corner past a max or a min limit

# figure, limit, just past it, just inside it, the other corners' value, worst side
LIMITS = [("thd_db", -50, -49.99, -50.01, -60.0, "high"),
          ("sinad_db", 48, 47.99, 48.01, 58.0, "low")]


@pytest.mark.parametrize("source", SOURCES)
@pytest.mark.parametrize("fid,bound,past,inside,others,side", LIMITS)
@pytest.mark.parametrize("corner", CORNERS)
def test_one_corner_past_a_limit_fails_and_is_named(tone, source, fid, bound, past, inside, others,
                                                    side, corner):
    for c in CORNERS:
        tone.set_value(source, c, fid, past if c == corner else others)
    rc, rep = step(tone)
    f = rep["figures"][fid]
    assert rc == 1 and rep["pass"] is False and f["pass"] is False and rep["misses"] == 1
    assert f["verdicts"][source] == {c: "MISS" if c == corner else "pass" for c in CORNERS}
    other = [s for s in SOURCES if s != source][0]
    assert set(f["verdicts"][other].values()) == {"pass"}
    assert len(rep["problems"]) == 1 and rep["problems"][0].startswith(f"{fid} {source} {corner}: MISS")
    assert f["worst"][source] == {side: {"corner": corner, "value": past}}
    assert f"{past:.6g} MISS" in check.render(rep)
    tone.set_value(source, corner, fid, inside)
    rc, rep = step(tone)
    assert rc == 0 and rep["pass"] is True, rep["problems"]
    # at the limit itself it passes; the next float past it fails
    tone.set_value(source, corner, fid, float(bound))
    assert step(tone)[0] == 0
    tone.set_value(source, corner, fid, math.nextafter(bound, INF if side == "high" else -INF))
    rc, rep = step(tone)
    assert rc == 1 and rep["figures"][fid]["verdicts"][source][corner] == "MISS"


def _plain_inputs(values, entry):
    """(datasheet, results) as plain data for check.evaluate: one figure, the schematic only."""
    ds = {"figures": {"thd_db": entry}}
    res = {("schematic", c): {"block": "tonegen", "source": "schematic", "corner": c,
                              "figures": {"thd_db": v}, "crosscheck": {"thd_db": v}}
           for c, v in zip(CORNERS, values)}
    return ds, res


@pytest.mark.parametrize("entry,past,inside,others", [
    ({"unit": "dB", "max": -50, "crosscheck_tol": {"abs": 0.828}}, -49.99, -50.01, -60.0),
    ({"unit": "dB", "min": -50, "crosscheck_tol": {"abs": 0.828}}, -50.01, -49.99, -40.0)])
@pytest.mark.parametrize("i", range(3))
def test_evaluate_one_corner_past_a_limit(entry, past, inside, others, i):
    vals = [others] * 3
    vals[i] = past
    rep = check.evaluate("tonegen", *_plain_inputs(vals, entry), {}, CORNERS, ["schematic"],
                         "short", figures_only=True)
    assert rep["pass"] is False
    assert [c for c, v in rep["figures"]["thd_db"]["verdicts"]["schematic"].items() if v == "MISS"] \
        == [CORNERS[i]]
    assert CORNERS[i] in rep["problems"][0]
    vals[i] = inside
    rep = check.evaluate("tonegen", *_plain_inputs(vals, entry), {}, CORNERS, ["schematic"],
                         "short", figures_only=True)
    assert rep["pass"] is True, rep["problems"]


# ---------------------------------------------------------------- stretch rows

@pytest.mark.parametrize("source", SOURCES)
@pytest.mark.parametrize("corner", CORNERS)
def test_stretch_row_just_past_is_missed_but_gates_nothing(tone, source, corner):
    tone.set_value(source, corner, "thd_db", -59.99)
    rc, rep = step(tone)
    assert rc == 0 and rep["pass"] is True, rep["problems"]
    st = rep["stretch"]["S1"]
    assert st["met"] is False
    assert [k for k, v in st["verdicts"].items() if v != "meets"] == [f"{source}:{corner}"]
    assert len(st["verdicts"]) == len(SOURCES) * len(CORNERS)
    assert st["worst"] == {"high": {"where": f"{source}:{corner}", "value": -59.99}}
    text = check.render(rep)
    line = [l for l in text.splitlines() if l.strip().startswith("STRETCH S1")]
    assert len(line) == 1
    assert "gating nothing" in line[0] and f"MISSED at 1 of {len(SOURCES) * len(CORNERS)}" in line[0]
    assert f"worst -59.99 at {source}:{corner}" in line[0]
    assert "CHECK tonegen: PASS" in text
    tone.set_value(source, corner, "thd_db", -60.01)
    rc, rep = step(tone)
    assert rc == 0 and rep["stretch"]["S1"]["met"] is True
    assert rep["stretch"]["S1"]["worst"]["high"] == {"where": f"{source}:{corner}", "value": -60.01}
    line = [l for l in check.render(rep).splitlines() if "STRETCH S1" in l][0]
    assert "): met; worst -60.01" in line
    tone.set_value(source, corner, "thd_db", -60.0)      # at the stretch limit: met
    assert step(tone)[1]["stretch"]["S1"]["met"] is True


@pytest.mark.parametrize("corner", CORNERS)
def test_min_stretch_row_just_past(tone, corner):
    tone.set_value("extracted", corner, "sfdr_db", 61.99)
    rc, rep = step(tone)
    assert rc == 0 and rep["stretch"]["S2"]["met"] is False
    assert rep["stretch"]["S2"]["worst"] == {"low": {"where": f"extracted:{corner}", "value": 61.99}}
    tone.set_value("extracted", corner, "sfdr_db", 62.01)
    assert step(tone)[1]["stretch"]["S2"]["met"] is True


@pytest.mark.parametrize("row", [
    {"figure": "thd_dbc", "max": -60},                 # a figure the datasheet does not have
    {"max": -60},                                      # no figure named
    {"figure": ["thd_db"], "max": -60},
    {"figure": "thd_db", "min": -70, "max": -60},      # both min and max
    {"figure": "thd_db"},                              # neither
    {"figure": "thd_db", "max": "-60"},                # not a number
    {"figure": "thd_db", "max": float("nan")},
    {"figure": "thd_db", "max": None},
    "thd_db <= -60",                                   # not a mapping
])
def test_garbled_stretch_row_is_a_problem(tone, row):
    tone.edit_datasheet(lambda d: d["stretch"].__setitem__("S1", row))
    rc, rep = step(tone)
    assert rc == 2 and rep["pass"] is False
    assert any(p.startswith("stretch S1:") for p in rep["problems"]), rep["problems"]
    assert "S1" not in rep["stretch"]


def test_stretch_not_a_mapping_is_a_problem(tone):
    tone.edit_datasheet(lambda d: d.__setitem__("stretch", ["S1"]))
    rep = run(tone)
    assert rep["pass"] is False and "datasheet.yaml: stretch is not a mapping" in rep["problems"]


def test_no_stretch_rows_is_no_problem(bl):
    bl.analog(stretch=False)
    rep = run(bl)
    assert rep["pass"] is True and rep["stretch"] == {}


def test_stretch_is_not_met_when_a_value_is_missing(tone):
    """A value that could not be read is not judged met: the stretch row stays not met (the figure
    itself fails the check)."""
    tone.set_value("schematic", CORNERS[1], "thd_db", None)
    rep = run(tone)
    assert rep["pass"] is False
    st = rep["stretch"]["S1"]
    assert st["met"] is False
    assert st["verdicts"][f"schematic:{CORNERS[1]}"] != "meets"
    line = [l for l in check.render(rep).splitlines() if "STRETCH S1" in l][0]
    assert "not judged at 1 of 6" in line and "): met" not in line


# ---------------------------------------------------------------- reported figures

def test_reported_figure_passes_with_verdict_reported(tone):
    rc, rep = step(tone)
    f = rep["figures"]["sfdr_db"]
    assert rc == 0 and f["pass"] is True and f["report"] is True
    assert f["min"] is None and f["max"] is None
    for s in SOURCES:
        assert f["verdicts"][s] == {c: "reported" for c in CORNERS}
        assert set(f["xverdicts"][s].values()) == {"agree"}
    assert f["worst"] == {} and "worst_all" not in f
    text = check.render(rep)
    assert "sfdr_db [reported, no limit] pass: range 64 (" in text
    assert "64 reported" in text


@pytest.mark.parametrize("limit", [{"min": 60}, {"max": 70}, {"min": 60, "max": 70}, {"min": None}])
def test_reported_figure_with_a_limit_is_an_error(tone, limit):
    tone.edit_datasheet(lambda d: d["figures"]["sfdr_db"].update(limit))
    rc, rep = step(tone)
    assert rc == 2 and rep["pass"] is False and rep["figures"]["sfdr_db"]["pass"] is False
    assert any("a reported figure (report: true) has no limit" in p for p in rep["problems"])


@pytest.mark.parametrize("flag", ["yes", 1, None])
def test_report_flag_not_true_or_false_is_an_error(tone, flag):
    tone.edit_datasheet(lambda d: d["figures"]["sfdr_db"].__setitem__("report", flag))
    rep = run(tone)
    assert rep["pass"] is False and rep["figures"]["sfdr_db"]["pass"] is False


def test_report_false_without_a_limit_is_an_error(tone):
    tone.edit_datasheet(lambda d: d["figures"]["sfdr_db"].__setitem__("report", False))
    rep = run(tone)
    assert rep["pass"] is False and any("neither min nor max" in p for p in rep["problems"])


@pytest.mark.parametrize("source", SOURCES)
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("how", ["missing", "null", "nan", "text"])
def test_reported_figure_missing_at_one_corner_fails(tone, source, corner, how):
    if how == "missing":
        tone.set_value(source, corner, "sfdr_db", None, cross=None)
    else:
        tone.edit_result(source, corner, lambda d: d["figures"].__setitem__(
            "sfdr_db", {"null": None, "nan": math.nan, "text": "65"}[how]))
    rc, rep = step(tone)
    f = rep["figures"]["sfdr_db"]
    assert rc == 2 and rep["pass"] is False and f["pass"] is False
    assert f["verdicts"][source][corner].startswith("ERROR")
    assert all(v == "reported" for s in SOURCES for c, v in f["verdicts"][s].items()
               if (s, c) != (source, corner))


@pytest.mark.parametrize("source", SOURCES)
@pytest.mark.parametrize("corner", CORNERS)
def test_reported_figure_crosscheck_disagreeing_fails(tone, source, corner):
    # the lowest cross-check value within 0.828 dB of 65 (float rounding), then the next one below
    cross = 65.0 - 0.828
    while not check.agree(65.0, cross, ("abs", 0.828))[0]:
        cross = math.nextafter(cross, INF)
    assert not check.agree(65.0, math.nextafter(cross, -INF), ("abs", 0.828))[0]
    tone.set_value(source, corner, "sfdr_db", 65.0, cross=cross)
    assert step(tone)[0] == 0
    tone.set_value(source, corner, "sfdr_db", 65.0, cross=math.nextafter(cross, -INF))
    rc, rep = step(tone)
    f = rep["figures"]["sfdr_db"]
    assert rc == 1 and rep["pass"] is False and f["pass"] is False and rep["misses"] == 1
    assert f["verdicts"][source][corner] == "reported"
    assert f["xverdicts"][source][corner] == "DISAGREE"
    assert "DISAGREES with its cross-check" in check.render(rep)


def test_reported_figure_crosscheck_missing_fails(tone):
    tone.edit_result("schematic", CORNERS[2], lambda d: d["crosscheck"].pop("sfdr_db"))
    rep = run(tone)
    assert rep["pass"] is False and rep["figures"]["sfdr_db"]["pass"] is False
    assert rep["figures"]["sfdr_db"]["xverdicts"]["schematic"][CORNERS[2]].startswith("ERROR")


def test_reported_figure_without_tolerance_fails(tone):
    tone.edit_datasheet(lambda d: d["figures"]["sfdr_db"].pop("crosscheck_tol"))
    rep = run(tone)
    assert rep["pass"] is False and rep["figures"]["sfdr_db"]["pass"] is False


@pytest.mark.parametrize("first,second", [(58.0, 71.0), (71.0, 58.0)])
def test_reported_range_follows_the_values(tone, first, second):
    tone.set_value("schematic", CORNERS[0], "sfdr_db", first)
    tone.set_value("extracted", CORNERS[2], "sfdr_db", second)
    rep = run(tone)
    assert rep["pass"] is True, rep["problems"]
    a, b = f"schematic:{CORNERS[0]}", f"extracted:{CORNERS[2]}"
    lo, hi = (a, b) if first < second else (b, a)
    assert rep["figures"]["sfdr_db"]["range_all"] == {"low": {"where": lo, "value": 58.0},
                                                      "high": {"where": hi, "value": 71.0}}
    assert f"range 58 ({lo}) .. 71 ({hi})" in check.render(rep)


# ---------------------------------------------------------------- worst and best, both orders

@pytest.mark.parametrize("a,b", [(-55.0, -52.0), (-52.0, -55.0)])
def test_worst_and_best_of_two_values_both_orders(a, b):
    vals = {"x": a, "y": b}
    hi_c, lo_c = ("x", "y") if a > b else ("y", "x")
    assert check.worst_for_limit(vals, None, -50) == {"high": (hi_c, -52.0)}
    assert check.worst_for_limit(vals, -60, None) == {"low": (lo_c, -55.0)}
    assert check.worst_for_limit(vals, -60, -50) == {"low": (lo_c, -55.0), "high": (hi_c, -52.0)}
    assert check.best_for_limit(vals, None, -50) == (lo_c, -55.0)
    assert check.best_for_limit(vals, -60, None) == (hi_c, -52.0)
    # two-sided -60 .. -50: -55 is 5 inside both bounds, -52 only 2 inside the upper one
    assert check.best_for_limit(vals, -60, -50) == (lo_c, -55.0)
    with pytest.raises(check.CheckError):
        check.worst_for_limit(vals, None, None)


@pytest.mark.parametrize("first,second", [(-52.0, -58.0), (-58.0, -52.0)])
def test_report_worst_best_range_and_stretch_both_orders(tone, first, second):
    """Two corners hold unequal values, then swapped: every worst, best and range follows."""
    c0, c1 = CORNERS[0], CORNERS[1]
    for fid, shift in (("thd_db", 0.0), ("sinad_db", 110.0), ("sfdr_db", 122.0)):
        tone.set_value("schematic", c0, fid, first + shift)
        tone.set_value("schematic", c1, fid, second + shift)
    rep = run(tone)
    assert rep["pass"] is True, rep["problems"]
    hi_c, lo_c = (c0, c1) if first > second else (c1, c0)
    f = rep["figures"]
    # thd_db (max -50): worst the highest, best the lowest
    assert f["thd_db"]["worst"]["schematic"] == {"high": {"corner": hi_c, "value": -52.0}}
    assert f["thd_db"]["best"]["schematic"] == {"corner": CORNERS[2], "value": -63.0}
    assert f["thd_db"]["worst_all"] == {"high": {"where": f"schematic:{hi_c}", "value": -52.0}}
    # sinad_db (min 48): worst the lowest, best the highest
    assert f["sinad_db"]["worst"]["schematic"] == {"low": {"corner": lo_c, "value": 52.0}}
    assert f["sinad_db"]["best"]["schematic"] == {"corner": hi_c, "value": 58.0}
    # sfdr_db (reported): the range over both sources
    assert f["sfdr_db"]["range_all"]["low"] == {"where": f"schematic:{lo_c}", "value": 64.0}
    assert f["sfdr_db"]["range_all"]["high"] == {"where": f"schematic:{hi_c}", "value": 70.0}
    # the stretch rows: S1 (thd_db max -60) worst the highest, S2 (sfdr_db min 62) the lowest
    assert rep["stretch"]["S1"]["worst"] == {"high": {"where": f"schematic:{hi_c}", "value": -52.0}}
    assert rep["stretch"]["S1"]["met"] is False
    assert rep["stretch"]["S2"]["worst"] == {"low": {"where": f"schematic:{lo_c}", "value": 64.0}}
    assert rep["stretch"]["S2"]["met"] is True


# ---------------------------------------------------------------- block scopes

def _block_yaml(bl, name, extra):
    d = bl.blocks / name
    d.mkdir(parents=True, exist_ok=True)
    text = f"block: {name}\npins: [a, b]\n" + "".join(f"{k}: {v}\n" for k, v in extra.items())
    (d / "block.yaml").write_text(text)


@pytest.mark.parametrize("extra,want", [({}, "full"), ({"views": "[schematic]"}, "schematic"),
                                        ({"views": "[schematic, layout]"}, "layout"),
                                        ({"kind": "rtl"}, "rtl"),
                                        ({"kind": "rtl", "views": "[schematic]"}, "rtl")])
def test_block_scope(bl, extra, want):
    _block_yaml(bl, "blk", extra)
    assert check.block_scope("blk", bl.blocks) == want


@pytest.mark.parametrize("views", ["[layout, schematic]", "[layout]", "[]", "schematic", "{a: 1}",
                                   "[Schematic]", "[schematic, schematic]", "3"])
def test_block_scope_other_views_is_an_error(bl, views):
    _block_yaml(bl, "blk", {"views": views})
    with pytest.raises(check.CheckError):
        check.block_scope("blk", bl.blocks)


def test_block_scope_unreadable_block_yaml_is_an_error(bl):
    with pytest.raises(check.CheckError):
        check.block_scope("blk", bl.blocks)
    (bl.blocks / "blk").mkdir()
    (bl.blocks / "blk" / "block.yaml").write_text("views: [schematic\n")
    with pytest.raises(check.CheckError):
        check.block_scope("blk", bl.blocks)


def test_run_with_garbled_views_fails(tone):
    p = tone.blocks / "tonegen" / "block.yaml"
    p.write_text(p.read_text() + "views: [layout, schematic]\n")
    rc, rep = step(tone)
    assert rc == 2 and rep["pass"] is False and "views" in rep["problems"][0]


@pytest.fixture
def sch(bl):
    return bl.analog(views=["schematic"])


def test_schematic_scope_judges_the_schematic_only(sch):
    assert not (sch.build / "tonegen" / "results" / "extracted").exists()
    assert not (sch.build / "tonegen" / "drc").exists()
    rc, rep = step(sch)
    assert rc == 0 and rep["pass"] is True, rep["problems"]
    assert rep["sources"] == ["schematic"] and rep["gates"] == {}
    sc = rep["scope"]
    assert sc["signoff"] is False and sc["gates"] is False and sc["sources"] == ["schematic"]
    assert sc["views"] == ["schematic"] and "corners_narrowed" not in sc
    assert "schematic only" in sc["note"]
    for f in rep["figures"].values():
        assert list(f["verdicts"]) == ["schematic"]
    assert set(rep["stretch"]["S1"]["verdicts"]) == {f"schematic:{c}" for c in CORNERS}
    text = check.render(rep)
    assert "partial check (not a sign-off): schematic only" in text
    assert "DRC:" not in text and "== tonegen / extracted" not in text


def test_schematic_scope_ignores_gates_and_extracted_files(sch):
    sch.files["gds"].write_text(scopecase.STAND_INS["gds"])
    sch.files["cdl"].write_text(scopecase.STAND_INS["cdl"])
    sch.write_gates(drc={"errors_total": 3, "by_rule": {"M1.b": 3}})
    ex = sch.build / "tonegen" / "results" / "extracted"
    ex.mkdir(parents=True)
    (ex / f"{CORNERS[0]}.json").write_text("{")
    (ex / "mos_xx-cap_typ-res_typ.json").write_text("{")
    rc, rep = step(sch)
    assert rc == 0 and rep["pass"] is True, rep["problems"]
    assert rep["gates"] == {} and rep["problems"] == []


def test_schematic_scope_still_fails_on_a_miss(sch):
    sch.set_value("schematic", CORNERS[1], "thd_db", -49.99)
    rc, rep = step(sch)
    assert rc == 1 and rep["figures"]["thd_db"]["verdicts"]["schematic"][CORNERS[1]] == "MISS"
    sch.result_path("schematic", CORNERS[1]).unlink()
    rc, rep = step(sch)
    assert rc == 2 and rep["pass"] is False


def test_schematic_scope_refuses_a_stray_schematic_file(sch):
    d = sch.build / "tonegen" / "results" / "schematic"
    (d / "mos_xx-cap_typ-res_typ.json").write_text("{")
    rep = run(sch)
    assert rep["pass"] is False and any("unknown corner" in p for p in rep["problems"])


def test_full_scope_has_no_views_note(tone):
    sc = run(tone)["scope"]
    assert sc == {"sources": ["schematic", "extracted"], "gates": True, "signoff": True}


# ---------------------------------------------------------------- RTL blocks

@pytest.fixture
def rtlb(bl):
    return bl.rtl()


def test_rtl_block_passes(rtlb, capsys):
    rc, rep = step(rtlb)
    assert rc == 0 and rep["pass"] is True, rep["problems"]
    assert rep["scope"] == {"rtl": True, "signoff": True}
    assert {g: v["ok"] for g, v in rep["gates"].items()} == {"rtl": True, "cosim": True}
    assert "RTL block" in check.render(rep)


def _append(path, text="// one line more\n"):
    path.write_text(path.read_text() + text)


# how the inputs are broken -> the gates that must fail ([] when the check fails before them)
RTL_BREAKS = {
    "rtl.json missing": (lambda b: b.report_path("rtl").unlink(), ["rtl"]),
    "rtl.json garbled": (lambda b: b.write_report("rtl", "{\"block\": "), ["rtl"]),
    "rtl.json empty": (lambda b: b.write_report("rtl", ""), ["rtl"]),
    "rtl.json a list": (lambda b: b.write_report("rtl", "[]"), ["rtl"]),
    "rtl.json null": (lambda b: b.write_report("rtl", "null"), ["rtl"]),
    "rtl.json rtl a string": (lambda b: b.edit_report("rtl", lambda d: d.__setitem__("rtl", "x.v")),
                              ["rtl"]),
    "rtl.json of another block": (lambda b: b.edit_report("rtl", lambda d: d.__setitem__("block", "other")),
                                  ["rtl"]),
    "rtl.json names no rtl": (lambda b: b.edit_report("rtl", lambda d: d.__setitem__("rtl", {})), ["rtl"]),
    "rtl.json passed false": (lambda b: b.edit_report("rtl", lambda d: d.__setitem__("passed", False)),
                              ["rtl"]),
    "rtl.json passed 'true'": (lambda b: b.edit_report("rtl", lambda d: d.__setitem__("passed", "true")),
                               ["rtl"]),
    "rtl.json no passed": (lambda b: b.edit_report("rtl", lambda d: d.pop("passed")), ["rtl"]),
    "rtl.json no testbench": (lambda b: b.edit_report("rtl", lambda d: d.pop("testbench")), ["rtl"]),
    "RTL changed after the run": (lambda b: _append(b.blocks / b.name / f"{b.name}.v"), ["rtl", "cosim"]),
    "testbench changed after the run": (lambda b: _append(b.blocks / b.name / "tb" / f"{b.name}_tb.v"),
                                        ["rtl"]),
    "testbench removed": (lambda b: (b.blocks / b.name / "tb" / f"{b.name}_tb.v").unlink(), ["rtl"]),
    "cosim.json missing": (lambda b: b.report_path("cosim").unlink(), ["cosim"]),
    "cosim.json garbled": (lambda b: b.write_report("cosim", "{"), ["cosim"]),
    "cosim.json a list": (lambda b: b.write_report("cosim", "[1]"), ["cosim"]),
    "cosim.json of another block": (lambda b: b.edit_report("cosim", lambda d: d.__setitem__("block", "x")),
                                    ["cosim"]),
    "cosim.json passed false": (lambda b: b.edit_report("cosim", lambda d: d.__setitem__("passed", False)),
                                ["cosim"]),
    "cosim.json no so_sha256": (lambda b: b.edit_report("cosim", lambda d: d.__setitem__("so_sha256", None)),
                                ["cosim"]),
    "cosim.json another so_sha256": (lambda b: b.edit_report("cosim", lambda d: d.__setitem__(
        "so_sha256", "0" * 64)), ["cosim"]),
    "model library missing": (lambda b: (b.build / b.name / f"{b.name}.so").unlink(), ["cosim"]),
    "model library changed": (lambda b: _append(b.build / b.name / f"{b.name}.so"), ["cosim"]),
    "RTL file removed": (lambda b: (b.blocks / b.name / f"{b.name}.v").unlink(), []),
    "block.yaml names no rtl": (lambda b: _edit_block_yaml(b, "rtl:\n- stepper.v\n", "rtl: []\n"), []),
}


def _edit_block_yaml(b, old, new):
    p = b.blocks / b.name / "block.yaml"
    text = p.read_text()
    assert old in text
    p.write_text(text.replace(old, new))


@pytest.mark.parametrize("what", list(RTL_BREAKS))
def test_rtl_block_broken_input_fails(rtlb, what):
    breaks, failing = RTL_BREAKS[what]
    breaks(rtlb)
    rc, rep = step(rtlb)
    assert rc in (1, 2) and rep["pass"] is False and rep["problems"]
    for g in failing:
        assert rep["gates"][g]["ok"] is False, rep["gates"]
    for g in set(rep["gates"]) - set(failing):
        assert rep["gates"][g]["ok"] is True, (g, rep["gates"])
    assert "CHECK stepper: FAIL" in check.render(rep)


def test_rtl_block_passes_again_after_a_new_run(rtlb):
    _append(rtlb.blocks / "stepper" / "stepper.v")
    assert step(rtlb)[0] != 0
    rtlb.write_rtl_reports()                 # the reports of a run on the files as they are now
    assert step(rtlb)[0] == 0


def test_run_reads_an_rtl_block_from_its_blocks_dir(rtlb, monkeypatch):
    """run(blocks_dir=...) judges the RTL block of that folder, not one of $OXSTEP_BLOCKS."""
    monkeypatch.setenv("OXSTEP_BLOCKS", str(rtlb.root / "elsewhere"))
    rep = check.run("stepper", "short", blocks_dir=rtlb.blocks, build_dir=rtlb.build)
    assert rep["pass"] is True, rep["problems"]


# ---------------------------------------------------------------- --corners narrowing

@pytest.mark.parametrize("only", [["mos_tt-cap_wcs-res_typ"], ["nokit"], [], [CORNERS[0], "mos_xx"]])
def test_corner_not_in_the_form_is_refused(tone, only, capsys):
    with pytest.raises(check.CheckError):
        run(tone, only=only)
    rc, rep = step(tone, corners=only)
    assert rc == 2 and rep is None
    assert "CHECK tonegen: FAIL: corners" in capsys.readouterr().out


def test_corner_of_the_full_form_is_accepted_in_the_full_form(tone):
    rep = check.run("tonegen", "full", blocks_dir=tone.blocks, build_dir=tone.build, only=[CORNERS[1]])
    assert rep["corners"] == [CORNERS[1]] and rep["pass"] is True, rep["problems"]


@pytest.mark.parametrize("i", range(3))
def test_narrowed_check_records_its_scope(tone, i):
    tone.result_path("schematic", CORNERS[(i + 1) % 3]).unlink()    # another corner: not read
    rc, rep = step(tone, corners=[CORNERS[i]])
    assert rc == 0 and rep["pass"] is True, rep["problems"]
    assert rep["corners"] == [CORNERS[i]]
    sc = rep["scope"]
    assert sc["signoff"] is False and sc["corners_narrowed"] == [CORNERS[i]]
    assert "views" not in sc and "note" not in sc
    assert "partial check (not a sign-off)" in check.render(rep)
    tone.set_value("extracted", CORNERS[i], "thd_db", -49.99)
    rc, rep = step(tone, corners=[CORNERS[i]])
    assert rc == 1 and rep["scope"]["signoff"] is False


def test_narrowed_schematic_scope_check_records_both(sch):
    rc, rep = step(sch, corners=[CORNERS[2]])
    assert rc == 0
    sc = rep["scope"]
    assert sc["signoff"] is False and sc["corners_narrowed"] == [CORNERS[2]]
    assert sc["views"] == ["schematic"]


def test_cli_corners(tone, capsys):
    assert cli.main(["check", "--block", "tonegen", "--corners", f"{CORNERS[0]},{CORNERS[2]}"]) == 0
    rep = json.loads((tone.build / "tonegen" / "check.json").read_text())
    assert rep["corners"] == [CORNERS[0], CORNERS[2]] and rep["scope"]["signoff"] is False
    assert cli.main(["check", "--block", "tonegen", "--corners", "mos_tt-cap_wcs-res_typ"]) == 2
    assert cli.main(["check", "--block", "tonegen", "--corners", ","]) == 2
    assert cli.main(["check", "--block", "tonegen"]) == 0
    with pytest.raises(SystemExit) as e:
        cli.main(["drc", "--block", "tonegen", "--corners", CORNERS[0]])
    assert e.value.code == 2


def test_layout_scope_judges_the_gates_and_the_schematic(bl):
    """views: [schematic, layout]: the gates are judged, the figures on the schematic only, and
    the check is no sign-off (the extracted figures are not run)."""
    lay = bl.analog(views=["schematic", "layout"])
    rc, rep = step(lay)
    sc = rep["scope"]
    assert sc["views"] == ["schematic", "layout"] and sc["signoff"] is False
    assert sc["gates"] is True and rep["sources"] == ["schematic"]
    assert rep["gates"] != {}
    for f in rep["figures"].values():
        assert list(f["verdicts"]) == ["schematic"]
    assert "extracted figures are not run" in sc["note"]
