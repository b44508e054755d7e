"""A known miss (a fault listed with known_miss in blocks/<b>/faults.yaml) counts as an expected
miss only when every other step ran as listed and the named check ran to a verdict in which the
reason's figures were judged at every corner and pass (oxstep.faults.known_miss_verdict); the
unmet list shows KNOWN MISS only then, and 'not run' for a fault without a record. Records and
check reports are small JSON dicts written here: no simulation runs."""
import copy
import json

import pytest
import yaml

import faultlib
from oxstep import faults, kit, unmet

BLOCK, FID = "iref", "startup_removed"
ENTRY = faults.load_list(BLOCK)[FID]
FIG = next(iter(next(st for st in ENTRY["steps"] if st["must"] == "fail")["reason"].values()))[0]
CORNERS = [kit.corner_name(c) for c in kit.SHORT_CORNERS]


def check_report(verdicts=None, xverdicts=None, problems=None):
    """A figure check report (oxstep.check's check.json, the parts judged here) with the reason's
    figure passing at every corner unless verdicts/xverdicts say otherwise."""
    verd = {c: "pass" for c in CORNERS}
    verd.update(verdicts or {})
    xverd = {c: "agree" for c in CORNERS}
    xverd.update(xverdicts or {})
    verd = {c: v for c, v in verd.items() if v is not None}
    xverd = {c: v for c, v in xverd.items() if v is not None}
    problems = list(problems or [])
    problems += [f"{FIG} schematic {c}: MISS value below min" for c, v in verd.items() if v == "MISS"]
    ok = all(v == "pass" for v in verd.values()) and all(v == "agree" for v in xverd.values()) \
        and len(verd) == len(xverd) == len(CORNERS)
    fig = {"verdicts": {"schematic": verd}, "xverdicts": {"schematic": xverd}, "pass": ok,
           "min": 8.5, "max": 11.5,
           "worst_all": {"low": {"where": f"schematic:{CORNERS[1]}", "value": 9.03},
                         "high": {"where": f"schematic:{CORNERS[2]}", "value": 11.29}}}
    return {"block": BLOCK, "corners": list(CORNERS), "sources": ["schematic"],
            "figures": {FIG: fig}, "problems": problems, "misses": sum(
                1 for v in verd.values() if v == "MISS"), "pass": not problems}


def planted_record(rep=None, exits=None, state="written", caught=None):
    """A record as tests/faultlib.py writes it for the known miss: every step of the list run, the
    check's report rep (default: the figure passes everywhere, exit 0)."""
    rep = check_report() if rep is None else rep
    exits = dict(exits or {})
    steps = []
    for st in ENTRY["steps"]:
        if st["must"] == "fail":
            code = exits.get(st["step"], 0 if (rep or {}).get("pass") else 1)
            met, note = faults.judge_reason(st["reason"], rep if state == "written" else None, {})
            item = {"step": st["step"], "args": list(st.get("args", [])), "must": "fail",
                    "exit": code, "reason": {"wanted": st["reason"], "met": met, "note": note},
                    "report_state": state, "report": rep if state == "written" else None,
                    "as_expected": code == 1 and met}
        else:
            code = exits.get(st["step"], 0)
            item = {"step": st["step"], "args": list(st.get("args", [])), "must": st["must"],
                    "exit": code, "as_expected": code == 0}
        item["tail"] = "test input"
        steps.append(item)
        if st["must"] == "setup" and code != 0:
            break
    rec = {"id": FID, "block": BLOCK, "patch": ENTRY["patch"],
           "patch_sha256": kit.sha256(kit.REPO / ENTRY["patch"]), "extra_patches": [],
           "check": ", ".join(s["step"] for s in steps if s["must"] == "fail"),
           "also_refused_by": [], "steps": steps}
    rec["caught"] = (all(s["as_expected"] for s in steps) and len(steps) == len(ENTRY["steps"])) \
        if caught is None else caught
    return rec


def test_the_known_miss_is_the_listed_one():
    assert ENTRY.get("known_miss") is not None and FIG == "zero_state_ua"
    assert len(CORNERS) >= 2


def test_everything_ran_and_the_figure_passes_is_an_expected_miss():
    ok, note = faults.known_miss_verdict(planted_record(), ENTRY)
    assert ok is True, note
    assert FIG in note and f"{len(CORNERS)} corners" in note and "exit 0" in note


def test_the_check_exiting_1_on_another_figure_with_the_figure_passing_is_an_expected_miss():
    rep = check_report(problems=["iout1_ua_1v2 schematic x: MISS value above max"])
    rep["misses"] = 1
    ok, note = faults.known_miss_verdict(planted_record(rep), ENTRY)
    assert ok is True and "exit 1" in note, note


@pytest.mark.parametrize("step", [st["step"] for st in ENTRY["steps"] if st["must"] == "setup"])
@pytest.mark.parametrize("code", [1, 2, -9])
def test_a_setup_step_that_failed_is_not_an_expected_miss(step, code):
    rec = planted_record(exits={step: code})
    assert rec["caught"] is False
    ok, note = faults.known_miss_verdict(rec, ENTRY)
    assert ok is False and f"{step} (setup) exited {code}" in note


def test_a_setup_step_that_failed_with_the_later_steps_recorded_anyway_is_not_an_expected_miss():
    rec = planted_record()
    rec["steps"][1]["exit"] = 1
    ok, note = faults.known_miss_verdict(rec, ENTRY)
    assert ok is False and "exited 1" in note


def test_a_step_left_out_of_the_record_is_not_an_expected_miss():
    for n in range(len(ENTRY["steps"])):
        rec = planted_record()
        rec["steps"] = rec["steps"][:n]
        ok, note = faults.known_miss_verdict(rec, ENTRY)
        assert ok is False and "did not run" in note, n


def test_a_step_of_another_name_in_the_record_is_not_an_expected_miss():
    rec = planted_record()
    rec["steps"][0]["step"] = "layout"
    ok, note = faults.known_miss_verdict(rec, ENTRY)
    assert ok is False and "layout" in note


def test_the_check_exiting_2_is_not_an_expected_miss():
    rep = check_report(problems=[f"schematic {CORNERS[0]}: results missing"])
    ok, note = faults.known_miss_verdict(planted_record(rep, exits={"check": 2}), ENTRY)
    assert ok is False and "exited 2" in note and "not a verdict" in note


@pytest.mark.parametrize("code", [3, -11, None, True])
def test_the_check_without_an_exit_of_0_or_1_is_not_an_expected_miss(code):
    rec = planted_record()
    rec["steps"][-1]["exit"] = code
    ok, note = faults.known_miss_verdict(rec, ENTRY)
    assert ok is False


@pytest.mark.parametrize("state", ["missing", "garbled"])
def test_the_check_report_missing_or_garbled_is_not_an_expected_miss(state):
    ok, note = faults.known_miss_verdict(planted_record(state=state), ENTRY)
    assert ok is False and f"report {state}" in note


def test_a_record_without_the_report_is_not_an_expected_miss():
    rec = planted_record()
    for k in ("report_state", "report"):
        del rec["steps"][-1][k]
    ok, note = faults.known_miss_verdict(rec, ENTRY)
    assert ok is False and "not recorded" in note


@pytest.mark.parametrize("drop", ["figures", "problems", "pass"])
def test_a_report_without_its_parts_is_not_an_expected_miss(drop):
    rep = check_report()
    del rep[drop]
    ok, note = faults.known_miss_verdict(planted_record(rep, exits={"check": 0}), ENTRY)
    assert ok is False and "garbled" in note


def test_an_exit_status_that_disagrees_with_the_report_is_not_an_expected_miss():
    ok, note = faults.known_miss_verdict(planted_record(check_report(), exits={"check": 1}), ENTRY)
    assert ok is False and "says pass" in note


def test_an_input_missing_in_the_report_is_not_an_expected_miss():
    rep = check_report(problems=[f"schematic {CORNERS[1]}: results/schematic file missing",
                                 "iout1_ua_1v2 schematic x: MISS value above max"])
    ok, note = faults.known_miss_verdict(planted_record(rep, exits={"check": 1}), ENTRY)
    assert ok is False and "inputs missing or unreadable" in note


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("verdict", [None, "ERROR: no result", "reported"])
def test_the_figure_not_judged_at_one_corner_is_not_an_expected_miss(corner, verdict):
    """One corner without a pass verdict (none, an error, a value with no limit) while the rest
    pass."""
    rep = check_report(verdicts={corner: verdict})
    rep["pass"] = True  # the report's other parts as if the check passed: the figure alone judged
    ok, note = faults.known_miss_verdict(planted_record(rep, exits={"check": 0}), ENTRY)
    assert ok is False and FIG in note and corner in note


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("xverdict", [None, "DISAGREE", "ERROR: no cross-check value"])
def test_the_figure_not_cross_checked_at_one_corner_is_not_an_expected_miss(corner, xverdict):
    rep = check_report(xverdicts={corner: xverdict})
    rep["pass"] = True
    ok, note = faults.known_miss_verdict(planted_record(rep, exits={"check": 0}), ENTRY)
    assert ok is False and "cross-check" in note and corner in note


def test_the_figure_missing_from_the_report_is_not_an_expected_miss():
    rep = check_report()
    rep["figures"] = {"iout1_ua_1v2": rep["figures"][FIG]}
    ok, note = faults.known_miss_verdict(planted_record(rep), ENTRY)
    assert ok is False and f"figure {FIG} not in" in note


def test_a_report_without_corners_is_not_an_expected_miss():
    rep = check_report()
    rep["corners"] = []
    ok, note = faults.known_miss_verdict(planted_record(rep), ENTRY)
    assert ok is False and "no corner" in note


@pytest.mark.parametrize("corner", CORNERS)
def test_the_figure_missed_at_one_corner_is_caught_and_its_known_miss_must_go(corner):
    rep = check_report(verdicts={corner: "MISS"})
    rec = planted_record(rep)
    assert rec["caught"] is True
    ok, note = faults.known_miss_verdict(rec, ENTRY)
    assert ok is False and "remove its known_miss" in note
    # the record saying not caught while the report shows the miss: still caught by its report
    rec["caught"] = False
    ok, note = faults.known_miss_verdict(rec, ENTRY)
    assert ok is False and "caught by check" in note and "remove its known_miss" in note


@pytest.mark.parametrize("edit,msg", [
    (lambda r: r.__setitem__("patch", "tests/cases/faults/ota/F3.patch"), "the list names"),
    (lambda r: r.__setitem__("extra_patches", ["tests/cases/faults/lvs_crash.patch"]), "other test bugs"),
    (lambda r: r.__setitem__("caught", "no"), "garbled"),
    (lambda r: r.__setitem__("steps", None), "garbled"),
    (lambda r: r["steps"].append(dict(r["steps"][-1])), "steps"),
])
def test_a_garbled_or_foreign_record_is_not_an_expected_miss(edit, msg):
    rec = planted_record()
    edit(rec)
    ok, note = faults.known_miss_verdict(rec, ENTRY)
    assert ok is False and msg in note


@pytest.mark.parametrize("rec", [None, [], "x"])
def test_a_record_that_is_no_mapping_is_not_an_expected_miss(rec):
    assert faults.known_miss_verdict(rec, ENTRY)[0] is False


def test_known_miss_needs_a_figure_reason(tmp_path):
    blocks = tmp_path / "blocks"
    (blocks / BLOCK).mkdir(parents=True)
    d = {FID: copy.deepcopy(ENTRY)}
    d[FID]["steps"][-1] = {"step": "lvs", "must": "fail", "reason": {"lvs_pin_open": "vdd"}}
    (blocks / BLOCK / "faults.yaml").write_text(yaml.safe_dump(d))
    with pytest.raises(faults.FaultError, match="known_miss needs a figure reason"):
        faults.load_list(BLOCK, blocks_dir=blocks)


# ---------------------------------------------------------------- the record's report

def test_the_plant_records_the_state_of_the_check_report(tmp_path):
    out = tmp_path / "build" / BLOCK
    assert faultlib.read_report(tmp_path, BLOCK, "check") == ("missing", None)
    out.mkdir(parents=True)
    (out / "check.json").write_text("{")
    assert faultlib.read_report(tmp_path, BLOCK, "check") == ("garbled", None)
    (out / "check.json").write_text(json.dumps({"pass": True}))
    assert faultlib.read_report(tmp_path, BLOCK, "check") == ("written", {"pass": True})


# ---------------------------------------------------------------- the unmet list's rows

def _write(build, fid, rec):
    p = faults.record_path(BLOCK, fid, build)
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps(rec))


def _rows(build):
    return {r["key"]: r for r in unmet.fault_rows(BLOCK, kit.REPO / "blocks", build)}


def test_every_fault_without_a_record_is_not_run(tmp_path):
    rows = _rows(tmp_path)
    assert set(rows) == {f"{BLOCK}/fault/{f}" for f in faults.load_list(BLOCK)}
    for r in rows.values():
        assert r["status"] == "not run" and r["met"] is False, r
        assert "missing" in r["reason"]


def test_the_known_miss_row_when_the_record_shows_an_expected_miss(tmp_path):
    _write(tmp_path, FID, planted_record())
    r = _rows(tmp_path)[f"{BLOCK}/fault/{FID}"]
    assert r["status"] == "KNOWN MISS" and r["met"] is False
    assert FIG in r["best"] and ENTRY["known_miss"]["attempts"][0] in r["reason"]


@pytest.mark.parametrize("rec,says", [
    (lambda: planted_record(exits={"sim": 1}), "sim (setup) exited 1"),
    (lambda: planted_record(check_report(problems=["x: results missing"]), exits={"check": 2}),
     "exited 2"),
    (lambda: planted_record(state="missing"), "report missing"),
    (lambda: planted_record(check_report(verdicts={CORNERS[1]: "ERROR: no result"}),
                            exits={"check": 0}), CORNERS[1]),
])
def test_the_known_miss_row_says_what_did_not_run(tmp_path, rec, says):
    data = rec()
    if data["steps"][-1].get("report"):
        data["steps"][-1]["report"]["pass"] = data["steps"][-1]["exit"] == 0
    _write(tmp_path, FID, data)
    r = _rows(tmp_path)[f"{BLOCK}/fault/{FID}"]
    assert r["status"] == "NOT CAUGHT" and r["met"] is False
    assert says in r["reason"] and "not an expected miss" in r["reason"]


def test_the_known_miss_row_of_a_record_of_a_changed_patch(tmp_path):
    _write(tmp_path, FID, {**planted_record(), "patch_sha256": "0" * 64})
    r = _rows(tmp_path)[f"{BLOCK}/fault/{FID}"]
    assert r["status"] == "NOT CAUGHT" and "record refused" in r["reason"]


def test_a_caught_known_miss_is_met_on_the_list(tmp_path):
    _write(tmp_path, FID, planted_record(check_report(verdicts={CORNERS[0]: "MISS"})))
    assert _rows(tmp_path)[f"{BLOCK}/fault/{FID}"]["met"] is True


def test_a_plants_bench_retries_are_read_from_its_result_files(tmp_path):
    """faultlib.bench_retries: every bench of a result file that ran more than once, with its
    attempts; a file with one attempt lists none; a garbled file is listed as such."""
    import json
    import faultlib
    res = tmp_path / "build" / "biquad" / "results" / "schematic"
    res.mkdir(parents=True)
    att = [{"override": {}, "error": "Timestep too small"}, {"override": {"tmax_ns": 8.0}, "error": None}]
    (res / "mos_tt-cap_typ-res_typ.json").write_text(json.dumps({"run": {"attempts": {"thd": att}}}))
    (res / "mos_ss-cap_wcs-res_wcs.json").write_text(json.dumps({"run": {"attempts": {}}}))
    (res / "mos_ff-cap_bcs-res_bcs.json").write_text("{garbled")
    got = faultlib.bench_retries(tmp_path, "biquad", "schematic")
    assert {"corner": "mos_tt-cap_typ-res_typ", "bench": "thd", "attempts": att} in got
    assert {"corner": "mos_ff-cap_bcs-res_bcs", "bench": None, "attempts": "result file garbled"} in got
    assert len(got) == 2
