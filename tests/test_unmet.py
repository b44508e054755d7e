"""The unmet list (oxstep/unmet.py): every spec id is in spec/status.yaml, the ratchet fails on a
row once met and missed now, broken inputs fail, block figures that miss are listed with their
worst and best values."""
import json
import shutil
import sys
from pathlib import Path

import pytest
import yaml

from oxstep import check, faults, kit, specfile, unmet

sys.path.insert(0, str(Path(__file__).parent / "cases" / "check"))
import files  # noqa: E402

CASES = Path(__file__).parent / "cases"
CORNERS = [kit.corner_name(c) for c in kit.SHORT_CORNERS]


class Env:
    def __init__(self, root):
        self.root = root
        self.status = root / "status.yaml"
        shutil.copy(unmet.STATUS_PATH, self.status)
        self.met = root / "met.yaml"
        self.set_met([])
        self.build = root / "build"
        self.build.mkdir()
        self.blocks = root / "blocks"
        shutil.copytree(CASES / "check" / "blocks", self.blocks)
        # the OTA's fault list (not the block: no block.yaml), for the fault records' patches
        (self.blocks / "ota").mkdir()
        shutil.copy(kit.REPO / "blocks" / "ota" / "faults.yaml", self.blocks / "ota")

    def set_met(self, rows):
        self.met.write_text("# test\n" + yaml.safe_dump({"met": rows}))

    def edit_status(self, fn):
        d = yaml.safe_load(self.status.read_text())
        fn(d)
        self.status.write_text(yaml.safe_dump(d))

    def fault(self, data, fid="F3", block="ota", complete=True):
        """Write a fault record; a mapping is completed as a planted record of the OTA's list
        (block, patch and its SHA-256, the failing step's reason met) unless it names them, or
        complete is False."""
        p = self.build / "faults" / block / f"{fid}.json"
        p.parent.mkdir(parents=True, exist_ok=True)
        if isinstance(data, dict) and complete:
            data = {**record(fid, data.get("caught", True), data.get("check", "lvs")), **data}
        p.write_text(data if isinstance(data, str) else json.dumps(data))

    def demo_check(self, edit=None):
        """check.json of the made-up block, judged by oxstep.check from tests/cases/check."""
        shutil.copytree(CASES / "check" / "outputs" / "demo", self.build / "demo", dirs_exist_ok=True)
        files.write(self.build / "demo")
        if edit:
            edit(self.build / "demo")
        assert check.step("demo", "short", blocks_dir=self.blocks, build_dir=self.build, quiet=True) in (0, 1, 2)
        return json.loads((self.build / "demo" / "check.json").read_text())

    def step(self, **kw):
        return unmet.step(None, status_path=self.status, met_path=self.met, build_dir=self.build,
                          blocks_dir=self.blocks, **kw)

    def run(self):
        return unmet.run(self.status, self.met, None, self.build, self.blocks)


@pytest.fixture
def env(tmp_path):
    return Env(tmp_path)


def record(fid, caught=True, check_step="lvs", reason_met=True):
    """A fault record as tests/faultlib.py writes it, for the OTA's fault fid."""
    entry = faults.load_list("ota", blocks_dir=kit.REPO / "blocks")[fid]
    steps = [{"step": check_step, "args": [], "must": "fail", "exit": 1 if caught else 0,
              "as_expected": bool(caught),
              "reason": {"wanted": {}, "met": reason_met, "note": "test input"}}]
    return {"id": fid, "block": "ota", "patch": entry["patch"],
            "patch_sha256": kit.sha256(kit.REPO / entry["patch"]), "extra_patches": [],
            "caught": caught, "check": check_step or "", "also_refused_by": [], "steps": steps}


def _rows(res):
    return {r["key"]: r for r in res["rows"]}


def test_every_spec_id_in_status():
    ids = specfile.load_copy()["ids"]
    status = yaml.safe_load(unmet.STATUS_PATH.read_text())
    assert set(status["ids"]) == set(ids)
    unmet.validate_status(status, ids)


def test_committed_ratchet_is_readable():
    data = yaml.safe_load(unmet.MET_PATH.read_text())
    assert isinstance(data["met"], list)


def test_nothing_built_lists_every_id(env, capsys):
    assert env.step() == 0
    out = capsys.readouterr().out
    assert out.startswith("UNMET LIST")
    assert "id" in out.splitlines()[1] and "best figure" in out.splitlines()[1] and "reason" in out.splitlines()[1]
    rows = _rows(env.run())
    for rid in specfile.load_copy()["ids"]:
        assert rid in rows, rid
    assert rows["demo/check"]["status"] == "not run"


def test_fault_caught_is_met_and_missed_is_regression(env, capsys):
    env.set_met(["F6"])
    env.fault(record("F6"), "F6")
    assert env.step() == 0
    assert "F6" not in _rows(env.run())
    env.fault(record("F6", caught=False), "F6")
    assert env.step() == 1
    out = capsys.readouterr().out
    assert "REGRESSION" in out and "F6" in out.split("REGRESSIONS")[1]


def test_fault_record_removed_is_regression(env):
    env.set_met(["F6"])
    assert env.step() == 1


def _steps(*spec):
    return [{"step": st, "args": [], "must": must, "exit": 0 if must != "fail" else 1, "as_expected": ok,
             **({"reason": {"met": True, "note": "test input"}} if must == "fail" else {})}
            for st, must, ok in spec]


def test_fault_caught_by_another_check_is_not_met(env):
    env.fault({"id": "F6", "caught": True, "check": "drc", "details": ""}, "F6")
    assert _rows(env.run())["F6"]["status"] == "built, not met"
    env.fault({"id": "F6", "caught": True, "check": "lvs, drc", "details": ""}, "F6")
    assert "F6" in _rows(env.run())
    env.fault({"id": "F6", "caught": True, "check": "lvs", "details": ""}, "F6")
    assert "F6" not in _rows(env.run())


@pytest.mark.parametrize("steps,met", [
    (_steps(("lvs", "fail", True), ("drc", "pass", True), ("check", "pass", True)), True),
    (_steps(("lvs", "fail", True)), False),
    (_steps(("lvs", "fail", True), ("drc", "pass", True)), False),
    (_steps(("lvs", "fail", True), ("drc", "pass", True), ("check", "pass", False)), False),
    (_steps(("lvs", "fail", True), ("drc", "setup", True), ("check", "pass", True)), False),
    (None, False),
])
def test_fault_caught_by_lvs_alone(env, steps, met):
    rec = {"id": "F7", "caught": True, "check": "lvs", "details": ""}
    if steps is not None:
        rec["steps"] = steps
    env.fault(rec, "F7")
    assert ("F7" not in _rows(env.run())) is met


@pytest.mark.parametrize("data", ["{", {"id": "F4", "caught": True, "check": "lvs"},
                                  {"id": "F3", "caught": "yes", "check": "lvs"}, {"id": "F3", "caught": True}, []])
def test_garbled_fault_record_is_broken_input(env, data):
    env.fault(data, complete=False)
    assert env.step() == 2


def test_fault_record_of_a_changed_patch_is_not_met(env):
    env.fault({"patch_sha256": "0" * 64})
    r = _rows(env.run())["F3"]
    assert r["status"] == "built, not met" and "patch has changed" in r["reason"]


def test_fault_record_with_another_test_bug_applied_is_not_met(env):
    env.fault({"extra_patches": ["tests/cases/faults/lvs_crash.patch"]})
    assert "other test bugs" in _rows(env.run())["F3"]["reason"]


def test_fault_record_of_another_patch_is_not_met(env):
    env.fault({"patch": "tests/cases/faults/ota/F6_net_opened_in_layout.patch"})
    assert "the list names" in _rows(env.run())["F3"]["reason"]


def test_fault_caught_without_its_planted_reason_is_not_met(env):
    env.fault(record("F3", reason_met=False))
    r = _rows(env.run())["F3"]
    assert r["status"] == "built, not met" and "planted reason" in r["reason"]


def test_fault_record_under_another_block_is_not_read(env):
    env.fault(record("F3"), block="demo")
    assert "missing" in _rows(env.run())["F3"]["reason"]


def test_block_figure_miss_listed_with_worst_and_best(env):
    def miss(d):
        p = d / "results" / "extracted" / f"{CORNERS[1]}.json"
        r = json.loads(p.read_text())
        r["figures"]["idd_ua"] = 121.0
        p.write_text(json.dumps(r))
    env.demo_check(miss)
    rows = _rows(env.run())
    r = rows["demo/idd_ua"]
    assert r["status"] == "MISS"
    assert f"extracted high 121 at {CORNERS[1]}" in r["best"]
    assert f"schematic high 110 at {CORNERS[2]}" in r["best"]
    assert "best" in r["best"] and f"schematic 90 at {CORNERS[1]}" in r["best"]
    assert "misses <= 120 uA at 1 of 6 runs" in r["reason"]
    assert "tried: not recorded" in r["reason"]
    assert "demo/gain_db" not in rows and "demo/drc" not in rows


def test_block_figure_tried_note(env):
    env.demo_check(lambda d: (d / "results" / "schematic" / f"{CORNERS[0]}.json").write_text("{"))
    env.edit_status(lambda s: s.setdefault("blocks", {}).__setitem__("demo", {"gain_db": {"tried": "wider input pair"}}))
    r = _rows(env.run())["demo/gain_db"]
    assert "tried: wider input pair" in r["reason"] and r["best"].startswith("worst")


def test_datasheet_figure_missing_from_check(env):
    env.demo_check()
    import yaml as _y
    p = env.blocks / "demo" / "datasheet.yaml"
    d = _y.safe_load(p.read_text())
    d["figures"]["pm_deg"] = {"unit": "deg", "min": 60, "bench": "ac"}
    p.write_text(_y.safe_dump(d))
    r = _rows(env.run())["demo/pm_deg"]
    assert r["status"] == "not run" and r["met"] is False


def test_block_figure_ratchet(env):
    env.demo_check()
    env.set_met(["demo/gain_db", "demo/drc"])
    assert env.step() == 0

    def low_gain(d):
        p = d / "results" / "schematic" / f"{CORNERS[0]}.json"
        r = json.loads(p.read_text())
        r["figures"]["gain_db"] = 59.999
        p.write_text(json.dumps(r))
    env.demo_check(low_gain)
    assert env.step() == 1
    assert env.run()["regressions"] == ["demo/gain_db"]


def test_block_gate_ratchet(env):
    env.demo_check()
    env.set_met(["demo/drc"])
    assert env.step() == 0
    def one_error(d):
        rep = json.loads((d / "drc" / "drc.json").read_text())
        rep.update(errors_total=1, by_rule={"M1.b": 1})
        (d / "drc" / "drc.json").write_text(json.dumps(rep))
    env.demo_check(one_error)
    assert env.step() == 1
    assert "M1.b" in _rows(env.run())["demo/drc"]["reason"]


def test_partial_block_check_is_not_met(env):
    env.demo_check()
    env.set_met(["demo/gain_db"])
    assert env.step() == 0
    assert check.step("demo", "short", blocks_dir=env.blocks, build_dir=env.build, quiet=True,
                      sources="schematic", figures_only=True) == 0
    assert _rows(env.run())["demo/check"]["status"] == "partial"
    assert env.step() == 1


def test_block_check_removed_is_regression(env):
    env.set_met(["demo/gain_db"])
    assert env.step() == 1


SIGNOFF = {"sources": ["schematic", "extracted"], "gates": True, "signoff": True}


def test_b2_met_from_check(env):
    (env.build / "ota").mkdir()
    ok = {"pass": True, "form": "short", "corners": CORNERS, "scope": SIGNOFF, "not_judged": {}}
    (env.build / "ota" / "check.json").write_text(json.dumps(ok))
    assert "B2" not in _rows(env.run())
    env.set_met(["B2"])
    assert env.step() == 0
    # a check that passed on the figures it judged, with one it did not judge: not met
    (env.build / "ota" / "check.json").write_text(json.dumps(
        dict(ok, not_judged={"settling_ns": "full form only"})))
    assert env.step() == 1
    r = _rows(env.run())["B2"]
    assert r["met"] is False and "not judged: settling_ns" in r["reason"]
    # a check.json without its not_judged mapping cannot be trusted
    no_nj = dict(ok)
    no_nj.pop("not_judged")
    (env.build / "ota" / "check.json").write_text(json.dumps(no_nj))
    assert env.step() == 2
    (env.build / "ota" / "check.json").write_text(json.dumps(dict(ok, **{"pass": False})))
    assert env.step() == 1
    partial = {"sources": ["schematic"], "gates": False, "signoff": False}
    (env.build / "ota" / "check.json").write_text(json.dumps(dict(ok, scope=partial)))
    assert env.step() == 1
    (env.build / "ota" / "check.json").write_text(json.dumps({"pass": True, "form": "short", "corners": CORNERS}))
    assert env.step() == 1
    (env.build / "ota" / "check.json").write_text("{")
    assert env.step() == 2


def test_partial_row_shows_evidence_but_stays_unmet(env):
    # B3 is partial (its extracted benches not run), its evidence B3's own DRC among others
    (env.build / "biquad" / "drc").mkdir(parents=True)
    (env.build / "biquad" / "biquad.gds").write_bytes(b"stand-in (test input)\n")
    rep = {"block": "biquad", "top": "biquad", "override": False, "errors_total": 0, "by_rule": {},
           "gds_sha256": kit.sha256(env.build / "biquad" / "biquad.gds")}
    (env.build / "biquad" / "drc" / "drc.json").write_text(json.dumps(rep))
    r = _rows(env.run())["B3"]
    assert r["status"] == "partial" and "DRC: 0 errors" in r["best"]
    (env.build / "biquad" / "biquad.gds").write_bytes(b"another layout\n")
    r = _rows(env.run())["B3"]
    assert "refused" in r["best"] + r["reason"] and "DRC: 0 errors" not in r["best"]


def test_stretch_regression_printed_not_failing(env, capsys):
    env.set_met(["S1"])
    assert env.step() == 0
    assert "regressed (stretch)" in capsys.readouterr().out


def test_out_of_reach_needs_three_attempts(env):
    env.set_met(["F3"])
    oor = {"analysis": "test analysis", "best": "test best", "attempts": ["a", "b"]}
    env.edit_status(lambda d: d["ids"]["F3"].__setitem__("out_of_reach", oor))
    assert env.step() == 2
    oor["attempts"].append("c")
    env.edit_status(lambda d: d["ids"]["F3"].__setitem__("out_of_reach", oor))
    assert env.step() == 0
    assert _rows(env.run())["F3"]["status"] == "out of reach"
    del oor["analysis"]
    env.edit_status(lambda d: d["ids"]["F3"].__setitem__("out_of_reach", oor))
    assert env.step() == 2


def test_no_row_is_out_of_reach_now():
    status = yaml.safe_load(unmet.STATUS_PATH.read_text())
    assert not any("out_of_reach" in r for r in status["ids"].values())


# ---------------------------------------------------------------- broken inputs -> exit 2

def test_garbled_status_fails(env):
    shutil.copy(CASES / "unmet" / "status_garbled.yaml", env.status)
    assert env.step() == 2


def test_missing_status_fails(env):
    env.status.unlink()
    assert env.step() == 2


def test_missing_met_fails(env):
    env.met.unlink()
    assert env.step() == 2


@pytest.mark.parametrize("fn", [
    lambda d: d["ids"].pop("L7"),
    lambda d: d["ids"].__setitem__("R7", {"status": "not built", "reason": "x"}),
    lambda d: d["ids"]["B3"].__setitem__("status", "done"),
    lambda d: d["ids"]["B3"].pop("reason"),
    lambda d: d["ids"]["B2"].__setitem__("evidence", []),
    lambda d: d["ids"]["B2"].__setitem__("evidence", [{"check": "ota", "drc": "ota"}]),
    lambda d: d["ids"]["B2"].__setitem__("evidence", [{"simulate": "ota"}]),
    lambda d: d["ids"]["B2"].__setitem__("evidence", "check ota"),
    lambda d: d["ids"]["F3"].__setitem__("evidence", [{"fault": "F9", "check": "lvs"}]),
    lambda d: d["ids"]["F3"].__setitem__("evidence", [{"fault": "F3"}]),
    lambda d: d["ids"]["F7"].__setitem__("evidence", [{"fault": "F7", "check": "lvs", "alone": "yes"}]),
    lambda d: d["ids"]["F7"].__setitem__("evidence", [{"fault": "F7", "check": "lvs", "only": True}]),
    lambda d: d.pop("ids"),
    lambda d: d["ids"].__setitem__("B1", "not built"),
])
def test_broken_status_fails(env, fn):
    env.edit_status(fn)
    assert env.step() == 2


@pytest.mark.parametrize("rows", [["R9"], ["nosuch/gain_db"], [3], "B2"])
def test_broken_ratchet_fails(env, rows):
    env.set_met(rows)
    assert env.step() == 2


def test_unknown_block_fails(env):
    assert unmet.step("nokit", status_path=env.status, met_path=env.met, build_dir=env.build,
                      blocks_dir=env.blocks) == 2


def test_record_adds_met_rows(env):
    env.fault(record("F6"), "F6")
    added = unmet.record_met(env.met, status_path=env.status, build_dir=env.build, blocks_dir=env.blocks)
    assert added == ["F6"]
    assert yaml.safe_load(env.met.read_text())["met"] == ["F6"]
    assert env.met.read_text().startswith("# test")
    env.fault(record("F6", caught=False), "F6")
    assert env.step() == 1


def test_machinery_names_no_block():
    """oxstep/ holds no block's name as a quoted string: a block's figures, bias and faults live in
    its own folder (blocks/<b>/figures.py, sizing.py op_bias(), faults.yaml)."""
    import re
    names = kit.all_blocks()
    assert names
    for path in sorted((kit.REPO / "oxstep").rglob("*")):
        if path.is_file() and path.suffix in (".py", ".j2"):
            text = path.read_text()
            for b in names:
                assert not re.search(rf"""["']{re.escape(b)}["']""", text), (path, b)
                assert f"figures_{b}" not in text, (path, b)
