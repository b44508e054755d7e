"""The unmet list's rows of a schematic-only block (block.yaml views: [schematic]) and of an RTL
block (kind: rtl), from the check.json that oxstep.check writes for the made-up blocks of
tests/scopecase.py: a views row, each judged figure's row, no row for a passing reported figure,
the RTL gates' rows, and broken inputs."""
import json
import shutil

import pytest
import yaml

import scopecase
from oxstep import check, unmet

CORNERS = scopecase.CORNERS


@pytest.fixture
def bl(tmp_path, monkeypatch):
    b = scopecase.Blocks(tmp_path)
    monkeypatch.setenv("OXSTEP_BLOCKS", str(b.blocks))
    monkeypatch.setenv("OXSTEP_BUILD", str(b.build))
    return b


def do_check(b, **kw):
    return check.step(b.name, "short", blocks_dir=b.blocks, build_dir=b.build, quiet=True, **kw)


def rows(b):
    return {r["key"]: r for r in unmet.check_rows(b.name, b.blocks, b.build, {})}


# ---------------------------------------------------------------- schematic-only blocks

@pytest.fixture
def sch(bl):
    return bl.analog(views=["schematic"])


def test_schematic_only_rows(sch):
    assert do_check(sch) == 0
    r = rows(sch)
    assert set(r) == {"tonegen/views", "tonegen/thd_db", "tonegen/sinad_db"}
    v = r["tonegen/views"]
    assert v["met"] is False and v["status"] == "partial" and "schematic only" in v["reason"]
    assert r["tonegen/thd_db"]["met"] is True and r["tonegen/sinad_db"]["met"] is True
    assert "worst schematic high -61 at " + CORNERS[0] in r["tonegen/thd_db"]["best"]
    assert "worst schematic low 55 at " + CORNERS[0] in r["tonegen/sinad_db"]["best"]


@pytest.mark.parametrize("fid,value", [("thd_db", -49.99), ("sinad_db", 47.99)])
@pytest.mark.parametrize("corner", CORNERS)
def test_schematic_only_miss_has_its_row(sch, fid, value, corner):
    sch.set_value("schematic", corner, fid, value)
    assert do_check(sch) == 1
    r = rows(sch)
    f = r[f"tonegen/{fid}"]
    assert f["met"] is False and f["status"] == "MISS"
    assert "at 1 of 3 runs" in f["reason"] and f"{value:.6g} at {corner}" in f["best"]
    assert "tonegen/views" in r and "tonegen/sfdr_db" not in r


@pytest.mark.parametrize("corner", CORNERS)
def test_schematic_only_missing_reported_figure_has_its_row(sch, corner):
    sch.set_value("schematic", corner, "sfdr_db", None, cross=None)
    assert do_check(sch) == 2
    r = rows(sch)["tonegen/sfdr_db"]
    assert r["met"] is False and r["status"] == "not run"
    assert "not run or unreadable at 1 of 3 runs (limit no limit)" in r["reason"]


def test_reported_figure_disagreeing_has_its_row(sch):
    sch.set_value("schematic", CORNERS[1], "sfdr_db", 65.0, cross=60.0)
    assert do_check(sch) == 1
    r = rows(sch)["tonegen/sfdr_db"]
    assert r["met"] is False and r["status"] == "DISAGREE"
    assert "disagrees with its cross-check at 1 of 3 runs" in r["reason"]
    assert "not run or unreadable" not in r["reason"]


def test_schematic_only_narrowed_check_is_partial(sch):
    assert do_check(sch, corners=[CORNERS[0]]) == 0
    r = rows(sch)
    assert set(r) == {"tonegen/check"} and r["tonegen/check"]["status"] == "partial"


def test_schematic_only_check_not_run(sch):
    r = rows(sch)
    assert set(r) == {"tonegen/check"} and r["tonegen/check"]["status"] == "not run"


def test_schematic_only_garbled_check_json_raises(sch):
    (sch.build / "tonegen" / "check.json").write_text("{")
    with pytest.raises(unmet.UnmetError):
        rows(sch)


def test_figure_of_the_datasheet_not_in_check_json(sch):
    assert do_check(sch) == 0
    sch.edit_datasheet(lambda d: d["figures"].__setitem__(
        "hd2_db", {"unit": "dB", "max": -60, "crosscheck_tol": {"abs": 0.5}}))
    r = rows(sch)["tonegen/hd2_db"]
    assert r["met"] is False and r["status"] == "not run"


def test_full_block_has_no_views_row(bl):
    bl.analog()
    assert do_check(bl) == 0
    r = rows(bl)
    assert "tonegen/views" not in r and "tonegen/sfdr_db" not in r
    assert {k for k in r if k.endswith(("drc", "lvs", "pex"))} == {"tonegen/drc", "tonegen/lvs", "tonegen/pex"}
    assert all(x["met"] for x in r.values())


def test_full_block_narrowed_check_is_partial(bl):
    bl.analog()
    assert do_check(bl, corners=[CORNERS[2]]) == 0
    r = rows(bl)
    assert set(r) == {"tonegen/check"} and r["tonegen/check"]["status"] == "partial"


# ---------------------------------------------------------------- RTL blocks

@pytest.fixture
def rtlb(bl):
    return bl.rtl()


def test_rtl_rows_pass(rtlb):
    assert do_check(rtlb) == 0
    r = {x["key"]: x for x in unmet.rtl_rows("stepper", rtlb.build)}
    assert set(r) == {"stepper/rtl", "stepper/cosim"}
    assert r["stepper/rtl"]["met"] is True and r["stepper/cosim"]["met"] is True
    assert rows(rtlb) == r          # check_rows of an RTL block: its rtl_rows


@pytest.mark.parametrize("gate,breaks", [
    ("rtl", lambda b: b.edit_report("rtl", lambda d: d.__setitem__("passed", False))),
    ("cosim", lambda b: b.write_report("cosim", "{")),
    ("cosim", lambda b: (b.build / "stepper" / "stepper.so").write_bytes(b"another library\n")),
])
def test_rtl_rows_failing_gate(rtlb, gate, breaks):
    breaks(rtlb)
    assert do_check(rtlb) == 1
    r = rows(rtlb)
    assert r[f"stepper/{gate}"]["met"] is False and r[f"stepper/{gate}"]["status"] == "FAIL"
    assert f"{gate}.json" in r[f"stepper/{gate}"]["reason"]
    other = "cosim" if gate == "rtl" else "rtl"
    assert r[f"stepper/{other}"]["met"] is True


def test_rtl_rows_check_failing_before_its_gates(rtlb):
    (rtlb.blocks / "stepper" / "stepper.v").unlink()
    assert do_check(rtlb) == 2
    r = rows(rtlb)
    assert r["stepper/rtl"]["status"] == "not run" and r["stepper/cosim"]["status"] == "not run"
    assert not any(x["met"] for x in r.values())


def test_rtl_rows_failed_check_with_passing_gates_has_a_row(rtlb):
    assert do_check(rtlb) == 0
    p = rtlb.build / "stepper" / "check.json"
    d = json.loads(p.read_text())
    d.update({"pass": False, "problems": ["a problem the gates do not show"]})
    p.write_text(json.dumps(d))
    r = rows(rtlb)
    assert r["stepper/check"]["met"] is False and "a problem the gates" in r["stepper/check"]["reason"]


def test_rtl_rows_missing_check_json(rtlb):
    r = rows(rtlb)
    assert set(r) == {"stepper/check"}
    assert r["stepper/check"]["status"] == "not run" and r["stepper/check"]["met"] is False


@pytest.mark.parametrize("text", ["{", "", "[]", '{"pass": true, "gates": {}}',
                                  '{"pass": "yes", "gates": {}, "scope": {"rtl": true}}',
                                  '{"pass": true, "gates": [], "scope": {"rtl": true}}'])
def test_rtl_rows_garbled_check_json_raises(rtlb, text):
    (rtlb.build / "stepper" / "check.json").write_text(text)
    with pytest.raises(unmet.UnmetError):
        unmet.rtl_rows("stepper", rtlb.build)


def test_rtl_rows_analog_check_json_raises(rtlb, bl):
    """A check.json that is not an RTL block's check (no rtl scope) is refused."""
    bl2 = scopecase.Blocks(rtlb.root / "other")
    bl2.analog()
    assert check.step("tonegen", "short", blocks_dir=bl2.blocks, build_dir=bl2.build, quiet=True) == 0
    shutil.copy(bl2.build / "tonegen" / "check.json", rtlb.build / "stepper" / "check.json")
    with pytest.raises(unmet.UnmetError):
        rows(rtlb)


# ---------------------------------------------------------------- in the list

def test_rows_in_the_unmet_list(bl, tmp_path):
    bl.analog(views=["schematic"])
    bl.rtl()
    assert do_check(bl) == 0
    bl.name = "tonegen"
    assert do_check(bl) == 0
    met = tmp_path / "met.yaml"
    met.write_text("# test\n" + yaml.safe_dump({"met": ["tonegen/thd_db", "stepper/rtl"]}))
    res = unmet.run(unmet.STATUS_PATH, met, None, bl.build, bl.blocks)
    keys = {r["key"] for r in res["rows"]}
    assert "tonegen/views" in keys
    assert not keys & {"tonegen/thd_db", "tonegen/sinad_db", "tonegen/sfdr_db", "stepper/rtl",
                       "stepper/cosim"}
    assert res["regressions"] == []
    assert {"tonegen/sinad_db", "stepper/cosim"} <= set(res["newly_met"])


def test_layout_view_block_has_an_extracted_row_and_its_gates(bl):
    """views: [schematic, layout]: the schematic figures and the gates give their rows, and the
    extracted figures stand as one row of their own (never met)."""
    lay = bl.analog(views=["schematic", "layout"])
    do_check(lay)
    r = rows(lay)
    e = r["tonegen/extracted"]
    assert e["met"] is False and e["status"] == "partial" and "extracted figures" in e["reason"]
    assert "tonegen/views" not in r and "tonegen/check" not in r
    assert {k for k in r if k.endswith(("drc", "lvs", "pex"))} == {"tonegen/drc", "tonegen/lvs",
                                                                  "tonegen/pex"}
    assert r["tonegen/thd_db"]["met"] is True
