"""DRC gate (oxstep.drc) with the kit's full deck on tiny layouts: a clean inverter passes with
zero; a Metal1 gap one grid step under M1.b and two MIM plates one grid step under MIM.b fail with
that rule counted, while the same shapes at the rule pass it; a minimum NMOS gate on a Metal1 plate
far past and one grid step past the antenna ratio Ant.b is counted under Ant.b, one grid step under
it passes; a removed, truncated or garbled report, a report without the extra or antenna rules, a
deck that did not finish, a runner exit code that disagrees with the report and a missing klayout
all fail."""
import json
import math
import shutil
import sys
import xml.etree.ElementTree as ET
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
    assert res["options"] == ["--no_density", "--mp=1", "--density_thr=1", "--antenna"]
    assert res["report_file"] == "inv_inv_full.lyrdb"


def test_antenna_rule_names_are_the_reports_antenna_categories(clean_run):
    _, gds, run = clean_run
    _, cats = drc.parse_report(drc.report_path(gds, tiny.INV_TOP, run))
    names = drc.antenna_deck_rules()
    metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
    vias = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
    want = ({"Ant.a", "Ant.c", "Ant.g", "Ant.h", "Ant.i"}
            | {f"Ant.{r}_{m}" for r in "be" for m in metals}
            | {f"Ant.{r}_{v}" for r in "df" for v in vias})
    assert names == want
    assert {c for c in cats if c.startswith("Ant.")} == want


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


# ---------------------------------------------------------------- antenna (Ant.b)

ANT_METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
PLATE_W = 500  # nm


def _ant_b_limit():
    # the deck reads its ratios from this file (its values win over the tech file's)
    rules = json.loads((drc.drc_dir() / "rule_decks" / "sg13g2_tech_default.json").read_text())
    return float(rules["drc_rules"]["Ant_b"])


@pytest.fixture(scope="module")
def plate_lengths(tmp_path_factory):
    """Plate lengths (nm, 5 nm grid) one step either side of Ant.b for a PLATE_W wide plate, from
    the gate and neck areas of a drawn probe."""
    limit = _ant_b_limit()
    probe = tiny.draw_gate_plates(tmp_path_factory.mktemp("ant_probe") / "p.gds", [(PLATE_W, 1000)])
    (gate, metal), = tiny.gate_plate_areas(probe, 1)
    neck = metal - PLATE_W * 1000 * 1e-6
    exact = (limit * gate - neck) / (PLATE_W * 1e-6)     # nm
    over = 5 * math.ceil(exact / 5)
    if over == exact:
        over += 5
    return over - 5, over, limit


def test_plate_lengths_straddle_ant_b(plate_lengths, tmp_path):
    under, over, limit = plate_lengths
    assert limit == 200.0
    gds = tiny.draw_gate_plates(tmp_path / "a.gds", [(PLATE_W, under), (PLATE_W, over)])
    (g0, m0), (g1, m1) = tiny.gate_plate_areas(gds, 2)
    assert g0 == g1 == pytest.approx(0.15 * 0.13, abs=1e-9)
    assert m0 / g0 < limit < m1 / g1 and m1 / g1 - m0 / g0 < 0.2


def _m1_ratios(rep, rule):
    out = []
    for it in ET.parse(rep).getroot().find("items"):
        if it.findtext("category").strip("'") == rule:
            for v in it.find("values"):
                if (v.text or "").startswith("[#m1_ratio] float:"):
                    out.append(float(v.text.split(":")[1]))
    return sorted(out)


def test_gates_on_plates_past_ant_b_are_counted(plate_lengths, tmp_path):
    # far past (2 x 40 um plate), one grid step past, one grid step under: two gates flagged, under
    # Ant.b at every cumulative level (the deck sums Metal1 up to each metal)
    under, over, limit = plate_lengths
    plates = [(2000, 40000), (PLATE_W, over), (PLATE_W, under)]
    gds = tiny.draw_gate_plates(tmp_path / "ant.gds", plates)
    res = drc.run(gds, tiny.ANT_TOP, tmp_path / "run")
    assert res["passed"] is False
    assert res["by_rule"] == {f"Ant.b_{m}": 2 for m in ANT_METALS}, res
    # the deck's ratios against the drawn areas
    want = sorted(m / g for g, m in tiny.gate_plate_areas(gds, 3)[:2])
    got = _m1_ratios(drc.report_path(gds, tiny.ANT_TOP, tmp_path / "run"), "Ant.b_Metal1")
    assert got == pytest.approx(want, rel=1e-6)
    assert want[1] > 20 * limit


def test_gate_on_plate_under_ant_b_passes(plate_lengths, tmp_path):
    under, _, _ = plate_lengths
    gds = tiny.draw_gate_plates(tmp_path / "ant.gds", [(PLATE_W, under)])
    res = drc.run(gds, tiny.ANT_TOP, tmp_path / "run")
    assert res["passed"] is True, res
    assert res["errors_total"] == 0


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


def _drop_categories(rep, names):
    tree = ET.parse(rep)
    cats = tree.getroot().find("categories")
    for c in list(cats):
        if c.findtext("name") in names:
            cats.remove(c)
    tree.write(rep)


def test_report_without_extra_deck_fails(clean_run, tmp_path):
    gds, run, out = _copy_run(clean_run, tmp_path)
    _drop_categories(drc.report_path(gds, tiny.INV_TOP, run), drc.extra_deck_rules())
    with pytest.raises(drc.DrcError, match="extra deck"):
        drc.evaluate(0, out, gds, tiny.INV_TOP, run)


@pytest.mark.parametrize("names", [None, {"Ant.i"}])
def test_report_without_antenna_deck_fails(clean_run, tmp_path, names):
    gds, run, out = _copy_run(clean_run, tmp_path)
    _drop_categories(drc.report_path(gds, tiny.INV_TOP, run), names or drc.antenna_deck_rules())
    with pytest.raises(drc.DrcError, match="antenna deck"):
        drc.evaluate(0, out, gds, tiny.INV_TOP, run)


@pytest.mark.parametrize("deck", ["main", "sg13g2_maximal", "antenna"])
def test_unfinished_deck_log_fails(clean_run, tmp_path, deck):
    gds, run, out = _copy_run(clean_run, tmp_path)
    log = run / f"inv_inv_{deck}.log"
    lines = log.read_text().splitlines()
    kept = [l for l in lines if not drc.DECK_LOG_DONE[deck].search(l)]
    assert len(kept) == len(lines) - 1
    log.write_text("\n".join(kept) + "\n")
    with pytest.raises(drc.DrcError, match="completion"):
        drc.evaluate(0, out, gds, tiny.INV_TOP, run)
    log.unlink()
    with pytest.raises(drc.DrcError, match="no log"):
        drc.evaluate(0, out, gds, tiny.INV_TOP, run)


def test_runner_output_without_antenna_completion_fails(clean_run, tmp_path):
    gds, run, out = _copy_run(clean_run, tmp_path)
    cut = "\n".join(l for l in out.splitlines() if "Completed running Antenna checks" not in l)
    assert cut != out
    with pytest.raises(drc.DrcError, match="antenna"):
        drc.evaluate(0, cut, gds, tiny.INV_TOP, run)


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


def test_step_on_another_gds_leaves_the_blocks_verdict_as_it_was(clean_run, tmp_path, monkeypatch):
    """The block's own GDS is judged into build/inv/drc/drc.json with its identity; a run on
    another GDS (LVS_GDS=) goes to build/inv/override/drc/ and leaves the block's report as it was."""
    import shutil
    _, gds, _ = clean_run
    monkeypatch.setenv("OXSTEP_BUILD", str(tmp_path))
    (tmp_path / "inv").mkdir()
    shutil.copy(gds, tmp_path / "inv" / "inv.gds")
    assert drc.step("inv") == 0
    own = (tmp_path / "inv" / "drc" / "drc.json").read_text()
    res = json.loads(own)
    assert res["block"] == "inv" and res["top"] == "inv" and res["override"] is False
    assert res["gds_sha256"] == kit.sha256(tmp_path / "inv" / "inv.gds")
    other = tiny.draw_inv_m1_gaps(tmp_path / "other.gds", [175])
    assert drc.step("inv", lvs_gds=str(other)) == 1
    over = json.loads((tmp_path / "inv" / "override" / "drc" / "drc.json").read_text())
    assert over["override"] is True and over["gds"] == str(other) and over["by_rule"] == {"M1.b": 1}
    assert over["gds_sha256"] == kit.sha256(other)
    assert (tmp_path / "inv" / "drc" / "drc.json").read_text() == own


def test_markers_are_placed_in_the_top_cell(tmp_path):
    """The M1.b marker of a gap drawn at a known place lies on that gap in top-cell coordinates."""
    gds = tiny.draw_inv_m1_gaps(tmp_path / "inv.gds", [175])
    res = drc.run(gds, tiny.INV_TOP, tmp_path / "run")
    (box,) = res["markers"]["M1.b"]
    gap = tiny.m1_gap_boxes(gds)[0]
    assert box[0] >= gap[0] - 0.01 and box[2] <= gap[2] + 0.01
    assert box[1] >= gap[1] - 0.01 and box[3] <= gap[3] + 0.01
