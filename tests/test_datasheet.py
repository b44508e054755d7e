"""The datasheet writer (oxstep/datasheet.py) on the made-up block in tests/cases/check: every figure
with its limit, bench, cross-check, derivation and values; 'not run' for anything not measured; the
run (command, corner set, git commit, date); no machine paths."""
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import sys

import pytest

from oxstep import datasheet, kit

CASE = Path(__file__).parent / "cases" / "check"
sys.path.insert(0, str(CASE))
import files  # noqa: E402
CORNERS = [kit.corner_name(c) for c in kit.SHORT_CORNERS]


class Case:
    def __init__(self, root):
        self.root = root
        shutil.copytree(CASE / "blocks", root / "blocks")
        shutil.copytree(CASE / "outputs", root / "build")
        self.bdir = root / "build" / "demo"
        files.write(self.bdir)
        self.md = root / "blocks" / "demo" / "datasheet.md"

    def result(self, source, corner):
        return self.bdir / "results" / source / f"{corner}.json"

    def edit(self, source, corner, fn):
        p = self.result(source, corner)
        d = json.loads(p.read_text())
        fn(d)
        p.write_text(json.dumps(d))

    def step(self, form="short"):
        rc = datasheet.step("demo", form, blocks_dir=self.root / "blocks", build_dir=self.root / "build")
        return rc, (self.md.read_text() if self.md.is_file() else None)


@pytest.fixture
def case(tmp_path):
    return Case(tmp_path)


def _row(text, first):
    for line in text.splitlines():
        if line.startswith(f"| {first} |"):
            return [c.strip() for c in line.strip().strip("|").split("|")]
    raise AssertionError(f"no row {first!r}")


def _section(text, title):
    return text.split(f"## {title}")[1].split("\n## ")[0]


def test_full_datasheet(case):
    rc, text = case.step()
    assert rc == 0
    for fid, lim, bench, xc in (("gain_db", ">= 60 dB", "ac", "dc sweep"),
                                ("idd_ua", "<= 120 uA", "op", "transient average"),
                                ("vocm_mv", "-20 .. 20 mV", "cmfb", "dc operating point")):
        row = _row(_section(text, "Figures"), fid)
        assert row[2:5] == [lim, bench, xc]
        assert row[-1] == "pass"
        assert f"### {fid}" in text
    assert "made-up budget for the test" in text
    assert "| ac | made-up AC bench description |" in text
    assert "### currents\n\nmade-up design derivation" in text
    r = _row(_section(text, "Figures"), "gain_db")
    assert r[5] == "abs(value - x) <= 1 dB", r[5]
    assert r[6] == f"low 62 at {CORNERS[1]}" and r[7] == f"low 61.5 at {CORNERS[1]}"
    assert _row(_section(text, "Figures"), "idd_ua")[5] == "0.95 <= value/x <= 1.05"
    r = _row(_section(text, "Figures"), "vocm_mv")
    assert r[6] == f"low -5 at {CORNERS[1]}; high 7 at {CORNERS[2]}"
    sch = _section(text, "Values per corner: schematic")
    assert _row(sch, CORNERS[0])[1:] == ["65 (x-check 64.9, agrees)", "100 (x-check 100.5, agrees)",
                                         "1 (x-check 1, agrees)"]
    assert "not run" not in text
    assert re.search(r"\| git commit \| [0-9a-f]{40}(-dirty)? \|", text)
    assert re.search(r"\| date \| \d{4}-\d\d-\d\d \d\d:\d\d UTC \|", text)
    assert "| corner set | short (3 corners) |" in text
    assert "| command | `python3 -m oxstep datasheet --block demo --form short` |" in text
    assert "python3 -m oxstep pexsim --block demo --form short" in text
    for g in ("DRC", "LVS", "PEX"):
        assert _row(_section(text, "Sign-off verdicts"), g)[1] == "pass"


def test_missing_result_shows_not_run(case):
    case.result("extracted", CORNERS[2]).unlink()
    rc, text = case.step()
    assert rc == 1
    ext = _section(text, "Values per corner: extracted")
    assert _row(ext, CORNERS[2])[1:] == ["not run"] * 3
    assert "67.5" not in text and "111" not in text


@pytest.mark.parametrize("raw", ["NaN", "null", '"65"', "Infinity"])
def test_non_number_shows_not_run(case, raw):
    p = case.result("schematic", CORNERS[0])
    p.write_text(p.read_text().replace('"gain_db": 65.0', f'"gain_db": {raw}'))
    rc, text = case.step()
    assert rc == 1
    assert _row(_section(text, "Values per corner: schematic"), CORNERS[0])[1] == "not run"
    assert "nan" not in text.lower() and "inf" not in text.lower().replace("info", "")


def test_missing_figure_shows_not_run(case):
    case.edit("schematic", CORNERS[1], lambda d: d["figures"].pop("idd_ua"))
    rc, text = case.step()
    assert rc == 1
    assert _row(_section(text, "Values per corner: schematic"), CORNERS[1])[2] == "not run"


def test_full_form_without_results_is_not_run(case):
    rc, text = case.step("full")
    assert rc == 1
    assert "| corner set | full (45 corners) |" in text
    assert _row(_section(text, "Values per corner: schematic"), "mos_sf-cap_typ-res_typ")[1:] == ["not run"] * 3


@pytest.mark.parametrize("first,second", [(61.0, 70.0), (70.0, 61.0)])
def test_worst_in_both_orders(case, first, second):
    for c, v in ((CORNERS[0], first), (CORNERS[1], second), (CORNERS[2], 65.0)):
        case.edit("schematic", c, lambda d, v=v: (d["figures"].update(gain_db=v, idd_ua=v),
                                                  d["crosscheck"].update(gain_db=v, idd_ua=v)))
    rc, text = case.step()
    lo_c = CORNERS[0] if first < second else CORNERS[1]
    hi_c = CORNERS[1] if first < second else CORNERS[0]
    fig = _section(text, "Figures")
    assert _row(fig, "gain_db")[6] == f"low 61 at {lo_c}"
    assert _row(fig, "idd_ua")[6] == f"high 70 at {hi_c}"


def test_miss_and_failed_gate_shown(case):
    case.edit("extracted", CORNERS[0], lambda d: d["figures"].update(idd_ua=120.5))
    (case.bdir / "lvs" / "lvs.json").write_text(json.dumps({"match": False, "port_order_ok": True}))
    rc, text = case.step()
    assert "120.5 **MISS**" in text
    assert _row(_section(text, "Figures"), "idd_ua")[-1] == "MISS"
    assert _row(_section(text, "Sign-off verdicts"), "LVS")[1] == "FAIL"
    assert "| figure check | FAIL |" in text


def test_missing_gate_report_fails(case):
    (case.bdir / "pex" / "pex.json").unlink()
    rc, text = case.step()
    assert rc == 1
    assert _row(_section(text, "Sign-off verdicts"), "PEX")[1] == "FAIL"


def test_no_machine_paths(case, tmp_path):
    case.edit("schematic", CORNERS[0], lambda d: d["run"].update(
        command=f"python3 {tmp_path}/x/bench.py --deck /data/models/a.lib"))
    rc, text = case.step()
    assert str(tmp_path) not in text and "/data/" not in text
    assert "<path>/a.lib" in text


def test_missing_datasheet_yaml(case):
    (case.root / "blocks" / "demo" / "datasheet.yaml").unlink()
    rc, text = case.step()
    assert rc == 1 and text is None


def _git(repo, *args):
    env = dict(os.environ, GIT_AUTHOR_NAME="t", GIT_AUTHOR_EMAIL="t@example.invalid",
               GIT_COMMITTER_NAME="t", GIT_COMMITTER_EMAIL="t@example.invalid", HOME=str(repo))
    subprocess.run(["git", *args], cwd=repo, env=env, check=True, stdout=subprocess.DEVNULL,
                   stderr=subprocess.DEVNULL)


def test_git_commit_and_dirty(tmp_path):
    repo = tmp_path / "r"
    repo.mkdir()
    assert datasheet.git_commit(repo).startswith("unknown")
    _git(repo, "init", "-q")
    (repo / "a.txt").write_text("a\n")
    _git(repo, "add", "a.txt")
    _git(repo, "commit", "-qm", "a")
    clean = datasheet.git_commit(repo)
    assert re.fullmatch(r"[0-9a-f]{40}", clean)
    (repo / "a.txt").write_text("b\n")
    assert datasheet.git_commit(repo) == clean + "-dirty"
    _git(repo, "checkout", "-q", "a.txt")
    assert datasheet.git_commit(repo) == clean
    (repo / "new.txt").write_text("n\n")
    assert datasheet.git_commit(repo) == clean + "-dirty"


def test_disagreeing_crosscheck_shown(case):
    case.edit("schematic", CORNERS[1], lambda d: d["crosscheck"].update(idd_ua=80.0))
    rc, text = case.step()
    sch = _section(text, "Values per corner: schematic")
    assert _row(sch, CORNERS[1])[2] == "90 (x-check 80, **DISAGREES**)"
    assert _row(_section(text, "Figures"), "idd_ua")[-1] == "DISAGREES with its cross-check"
    assert "| figure check | FAIL |" in text


def _set_need(case, fid, need):
    """Give a figure of the demo's datasheet.yaml a need (or a garbled one)."""
    import yaml
    p = case.root / "blocks" / "demo" / "datasheet.yaml"
    ds = yaml.safe_load(p.read_text())
    ds["figures"][fid]["need"] = need
    p.write_text(yaml.safe_dump(ds, sort_keys=False))


def test_need_is_printed_beside_the_limit_and_judged(case):
    """A need (lower than the min limit, above the max limit's values) is printed beside the
    limit in the figure table and the per-corner tables, in a table of its own with its verdict,
    and with its derivation; the figure check's verdict stays the limit's."""
    _set_need(case, "gain_db", {"min": 61.5, "by": "a made-up user", "derivation": "made-up need"})
    _set_need(case, "idd_ua", {"max": 111.0, "by": "another made-up user"})
    rc, text = case.step()
    assert rc == 0
    fig = _section(text, "Figures")
    assert _row(fig, "gain_db")[2] == ">= 60 dB (need >= 61.5 dB)"
    assert _row(fig, "idd_ua")[2] == "<= 120 uA (need <= 111 uA)"
    assert _row(fig, "vocm_mv")[2] == "-20 .. 20 mV"
    needs = _section(text, "Needs beside the limits")
    assert _row(needs, "gain_db")[1:4] == [">= 60 dB", ">= 61.5 dB", "a made-up user"]
    assert _row(needs, "gain_db")[-1] == "met at 6 of 6"
    assert _row(needs, "idd_ua")[-1] == "met at 6 of 6"
    assert "Need >= 61.5 dB (a made-up user): made-up need" in text
    assert "Need <= 111 uA (another made-up user): no derivation given" in text
    assert _row(_section(text, "Values per corner: schematic"), "limit")[1:3] == [
        ">= 60 dB (need >= 61.5 dB)", "<= 120 uA (need <= 111 uA)"]


@pytest.mark.parametrize("fid,need", [("gain_db", {"min": 61.5 + 1e-6, "by": "u"}),
                                      ("idd_ua", {"max": 111.0 - 1e-6, "by": "u"}),
                                      ("vocm_mv", {"min": -6.0, "max": 8.0 - 1e-6, "by": "u"}),
                                      ("vocm_mv", {"min": -6.0 + 1e-6, "max": 8.0, "by": "u"})])
def test_need_just_past_its_value_is_missed(case, fid, need):
    """One value of one netlist just past the need (each side): the need is MISSED at 1 of 6;
    the figure check, which judges the limit only, still passes."""
    _set_need(case, fid, need)
    rc, text = case.step()
    assert rc == 0
    assert _row(_section(text, "Needs beside the limits"), fid)[-1] == "MISSED at 1 of 6"
    assert _row(_section(text, "Figures"), fid)[-1] == "pass"


def test_need_not_judged_when_a_value_is_missing(case):
    _set_need(case, "gain_db", {"min": 50, "by": "u"})
    case.result("extracted", CORNERS[2]).unlink()
    rc, text = case.step()
    assert rc == 1
    assert _row(_section(text, "Needs beside the limits"), "gain_db")[-1] == "not judged at 1 of 6 (not run)"


@pytest.mark.parametrize("need,msg", [
    ("56.2", "not a mapping"),
    ({"by": "u"}, "neither min nor max"),
    ({"min": "abc", "by": "u"}, "not a finite number"),
    ({"min": float("nan"), "by": "u"}, "not a finite number"),
    ({"min": 5, "max": 4, "by": "u"}, "min 5 > max 4"),
    ({"min": 50}, "without `by`"),
    ({"min": 50, "by": "u", "mni": 1}, "unknown keys"),
])
def test_garbled_need_fails(case, need, msg, capsys):
    _set_need(case, "gain_db", need)
    rc, _text = case.step()
    assert rc == 1
    assert msg in capsys.readouterr().out


def test_layout_lines_give_the_area_against_r6_and_the_centroid_table():
    """The layout section: the bounding box's area against R6's bound, and each group's
    centroid row as the array rule's report gives it (an odd group's offset, a failed group)."""
    from oxstep import datasheet as dsm
    lay = {"size_um": [300.0, 100.0], "r6_mm2": 0.06, "run": "run X",
           "capgate": {"pass": False, "grid_nm": 5, "counts": {"dummy": 12},
                       "grid": {"columns": 6, "rows": 5, "pitch_x_nm": 7000, "pitch_y_nm": 4500},
                       "centroids": {"AP": {"n": 3, "dx_units": -46.7, "dy_units": 0.0,
                                            "tol_x_units": 140, "tol_y_units": 1, "ok": True},
                                     "BP": {"n": 4, "dx_units": 2.0, "dy_units": 0.0,
                                            "tol_x_units": 1, "tol_y_units": 1, "ok": False}}}}
    text = "\n".join(dsm.layout_lines(lay))
    assert "300.00 x 100.00 um = 0.0300 mm2" in text and "50 % of it" in text
    assert "| AP | 3 | -46.7 | 0.0 | 140 | 1 | pass |" in text
    assert "| BP | 4 | 2.0 | 0.0 | 1 | 1 | FAIL |" in text
    assert "FAIL): 6 x 5 places" in text
    lay["size_um"] = [600.0, 100.0]
    assert "100 % of it" in "\n".join(dsm.layout_lines(lay))
    lay["capgate"] = None
    assert "centroid" not in "\n".join(dsm.layout_lines(lay))
