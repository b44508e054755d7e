"""DRC gate (oxstep.drc) with the kit's full deck on tiny layouts: a clean inverter passes with zero;
a Metal1 gap one grid step under M1.b and two MIM plates one grid step under MIM.b fail with that
rule counted, while the same shapes at the rule pass it; a removed, truncated or garbled report,
a deck that did not finish, a runner exit code that disagrees with the report and a missing
klayout all fail."""
import json
import shutil
import sys
from pathlib import Path

import pytest

from oxstep import drc, kit

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases" / "layout"))
import tiny  # noqa: E402


@pytest.fixture(scope="module")
def clean_run(tmp_path_factory):
    d = tmp_path_factory.mktemp("drc_clean")
    gds = tiny.draw_inv(d / "inv.gds")
    res = drc.run(gds, tiny.INV_TOP, d / "run")
    return res, gds, d / "run"


def test_clean_inverter_passes_with_zero(clean_run):
    res, _, _ = clean_run
    assert res["passed"] is True, res["reason"]
    assert res["errors_total"] == 0 and res["by_rule"] == {}
    assert res["options"] == ["--no_density", "--mp=1", "--density_thr=1"]
    assert res["report_file"] == "inv_inv_full.lyrdb"


def test_metal1_gap_one_grid_step_under_m1b_is_counted(tmp_path):
    # 0.175 um (one 5 nm step under M1.b = 0.18 um) must be flagged; 0.180 um must not.
    gds = tiny.draw_inv_m1_gaps(tmp_path / "inv.gds", [175, 180])
    res = drc.run(gds, tiny.INV_TOP, tmp_path / "run")
    assert res["passed"] is False
    assert res["by_rule"] == {"M1.b": 1}, res
    assert res["errors_total"] == 1


def test_metal1_gap_at_m1b_passes(tmp_path):
    gds = tiny.draw_inv_m1_gaps(tmp_path / "inv.gds", [180])
    res = drc.run(gds, tiny.INV_TOP, tmp_path / "run")
    assert res["passed"] is True, res
    assert res["errors_total"] == 0


def test_two_mim_plates_5nm_closer_than_mimb_are_counted(tmp_path):
    # pair 0: MIM 0.595 um apart (MIM.b = 0.60 um) -> flagged; pair 1: 0.600 um -> not by MIM.b.
    gds = tiny.draw_cmim_pairs(tmp_path / "mim.gds", [595, 600])
    res = drc.run(gds, "mimpair", tmp_path / "run")
    assert res["passed"] is False
    assert res["by_rule"].get("MIM.b") == 1, res["by_rule"]
    assert res["errors_total"] == sum(res["by_rule"].values())


# ---------------------------------------------------------------- broken reports and runs

def _copy_run(clean_run, tmp_path):
    res, gds, run = clean_run
    dst = tmp_path / "run"
    shutil.copytree(run, dst)
    return gds, dst, (run / "run_drc.out").read_text()


def test_copied_clean_run_evaluates_clean(clean_run, tmp_path):
    gds, run, out = _copy_run(clean_run, tmp_path)
    assert drc.evaluate(0, out, gds, tiny.INV_TOP, run)["errors_total"] == 0


def test_removed_report_fails(clean_run, tmp_path):
    gds, run, out = _copy_run(clean_run, tmp_path)
    drc.report_path(gds, tiny.INV_TOP, run).unlink()
    with pytest.raises(drc.DrcError, match="no DRC report"):
        drc.evaluate(0, out, gds, tiny.INV_TOP, run)


def test_truncated_report_fails(clean_run, tmp_path):
    gds, run, out = _copy_run(clean_run, tmp_path)
    rep = drc.report_path(gds, tiny.INV_TOP, run)
    text = rep.read_text()
    rep.write_text(text[: len(text) // 2])
    with pytest.raises(drc.DrcError, match="does not parse"):
        drc.evaluate(0, out, gds, tiny.INV_TOP, run)


def _add_item(rep, category, values=True):
    text = rep.read_text()
    vals = "<values><value>box: (0,0;1,1)</value></values>" if values else ""
    item = f"<item><tags/><category>{category}</category><cell>inv</cell>{vals}</item>"
    if "<items/>" in text:
        text = text.replace("<items/>", f"<items>{item}</items>")
    else:
        assert "</items>" in text
        text = text.replace("</items>", f"{item}</items>")
    rep.write_text(text)


@pytest.mark.parametrize("category", ["'no.such.rule'", "M1.b extra words", "", "'M1.b"])
def test_garbled_item_fails(clean_run, tmp_path, category):
    gds, run, out = _copy_run(clean_run, tmp_path)
    _add_item(drc.report_path(gds, tiny.INV_TOP, run), category)
    with pytest.raises(drc.DrcError):
        drc.evaluate(1, out, gds, tiny.INV_TOP, run)


def test_item_without_marker_fails(clean_run, tmp_path):
    gds, run, out = _copy_run(clean_run, tmp_path)
    _add_item(drc.report_path(gds, tiny.INV_TOP, run), "'M1.b'", values=False)
    with pytest.raises(drc.DrcError, match="no marker"):
        drc.evaluate(1, out, gds, tiny.INV_TOP, run)


def test_wellformed_added_item_is_counted(clean_run, tmp_path):
    gds, run, out = _copy_run(clean_run, tmp_path)
    _add_item(drc.report_path(gds, tiny.INV_TOP, run), "'M1.b'")
    r = drc.evaluate(1, out, gds, tiny.INV_TOP, run)
    assert r["by_rule"] == {"M1.b": 1} and r["errors_total"] == 1


def test_exit_code_disagreeing_with_report_fails(clean_run, tmp_path):
    gds, run, out = _copy_run(clean_run, tmp_path)
    with pytest.raises(drc.DrcError, match="disagrees"):
        drc.evaluate(1, out, gds, tiny.INV_TOP, run)        # exit 1, zero items
    _add_item(drc.report_path(gds, tiny.INV_TOP, run), "'M1.b'")
    with pytest.raises(drc.DrcError, match="disagrees"):
        drc.evaluate(0, out, gds, tiny.INV_TOP, run)        # exit 0, one item


@pytest.mark.parametrize("rc", [2, -11, 139])
def test_crashed_runner_fails(clean_run, tmp_path, rc):
    gds, run, out = _copy_run(clean_run, tmp_path)
    with pytest.raises(drc.DrcError, match="exited"):
        drc.evaluate(rc, out, gds, tiny.INV_TOP, run)


def test_report_without_extra_deck_fails(clean_run, tmp_path):
    import xml.etree.ElementTree as ET
    gds, run, out = _copy_run(clean_run, tmp_path)
    rep = drc.report_path(gds, tiny.INV_TOP, run)
    tree = ET.parse(rep)
    cats = tree.getroot().find("categories")
    extra = drc.extra_deck_rules()
    for c in list(cats):
        if c.findtext("name") in extra:
            cats.remove(c)
    tree.write(rep)
    with pytest.raises(drc.DrcError, match="extra deck"):
        drc.evaluate(0, out, gds, tiny.INV_TOP, run)


@pytest.mark.parametrize("deck", ["main", "sg13g2_maximal"])
def test_unfinished_deck_log_fails(clean_run, tmp_path, deck):
    gds, run, out = _copy_run(clean_run, tmp_path)
    log = run / f"inv_inv_{deck}.log"
    lines = log.read_text().splitlines()
    log.write_text("\n".join(l for l in lines if "completed" not in l) + "\n")
    with pytest.raises(drc.DrcError, match="completion"):
        drc.evaluate(0, out, gds, tiny.INV_TOP, run)
    log.unlink()
    with pytest.raises(drc.DrcError, match="no log"):
        drc.evaluate(0, out, gds, tiny.INV_TOP, run)


def test_runner_exception_in_output_fails(clean_run, tmp_path):
    gds, run, out = _copy_run(clean_run, tmp_path)
    with pytest.raises(drc.DrcError, match="exception"):
        drc.evaluate(0, out + "\nsg13g2_maximal generated an exception: boom\n", gds,
                     tiny.INV_TOP, run)


def test_missing_klayout_fails(clean_run, tmp_path, monkeypatch):
    _, gds, _ = clean_run
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    res = drc.run(gds, tiny.INV_TOP, tmp_path / "run")
    assert res["passed"] is False
    assert "klayout" in res["reason"]


def test_step_without_layout_fails_and_writes_verdict(tmp_path, monkeypatch):
    monkeypatch.setenv("OXSTEP_BUILD", str(tmp_path))
    assert drc.step("inv") == 1
    res = json.loads((tmp_path / "inv" / "drc" / "drc.json").read_text())
    assert res["passed"] is False and res["errors_total"] is None


def test_step_takes_gds_override(clean_run, tmp_path, monkeypatch):
    _, gds, _ = clean_run
    monkeypatch.setenv("OXSTEP_BUILD", str(tmp_path))
    assert drc.step("inv", lvs_gds=str(gds)) == 0
    res = json.loads((tmp_path / "inv" / "drc" / "drc.json").read_text())
    assert res["passed"] is True and res["errors_total"] == 0 and res["gds"] == str(gds)
