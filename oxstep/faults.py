"""Planted faults: a block's fault list (blocks/<b>/faults.yaml) and the reasons a fault must be
caught for. Applying a patch to a copy and running the steps is the tests' part (tests/faultlib.py);
this module reads the list and judges a step's report against the planted reason, so that a crash,
a missing tool or a truncated report is never counted as a catch.

faults.yaml: {<fault id>: {patch: <repo-relative path>, about: <text>, steps: [{step, must, args,
reason, block}]}}; must is setup (builds inputs, must pass), pass (must still pass), fail (the check
the specification names: exit 1 for the planted reason) or refuses (an earlier step that also exits
1 on the fault). block (optional) runs a setup step for another block whose files the fault's block
needs (block.yaml `uses`, e.g. {step: netlist, block: iref, must: setup}).
Reasons ({kind: argument}):
  lvs_joined: [a, b]          LVS mismatch, no error, pins a and b on one layout net
  lvs_pin_open: p             LVS mismatch, no error, pin p left unpaired (its net opened)
  lvs_property_error: {device: M1, param: L}   LVS mismatch, no error, a property error on that
                              reference device alone, in that parameter
  lvs_ports_swapped: [a, b]   the deck matches (pins paired by name) and the port-order check
                              fails at exactly the positions of a and b, swapped
  drc_rule_at_planted: rule   DRC counts the rule, and each of its markers lies on the box that
                              the patch wrote to build/<b>/layout/planted.json {rule, box_um}
  figures_missed: [ids]       the figure check misses each named figure at some corner, and no
                              input was missing or unreadable
  figures_missed_alone: {missed: [ids], passed: [ids]}   as figures_missed, and each figure of
                              passed is judged and passes at every corner (one output's figures
                              miss while another's still pass)
  rtl_check_fails: name       the RTL testbench ran to its TB DONE line (read strictly, no error)
                              and its check of that name failed
A fault may carry known_miss: {analysis, attempts: [three or more]}: a fault that the named check
does not catch, kept in the list (tests/test_faults.py still plants it and expects it caught). Its
reason must be a figure reason. The miss counts as expected (known_miss_verdict) only when the
record shows every other step run as listed and the named check run to a verdict in which each
figure named by the reason is judged at every corner and passes; only then is the test marked as
an expected failure and the unmet list shows it with its analysis.
"""
import json
from pathlib import Path

import yaml

from . import kit

MUSTS = ("setup", "pass", "fail", "refuses")
STEPS = ("netlist", "sim", "layout", "drc", "guardring", "lvs", "pex", "pexsim", "check", "rtl",
         "cosim")
REPORTS = {"drc": "drc/drc.json", "lvs": "lvs/lvs.json", "check": "check.json",
           "rtl": "rtl/rtl.json", "cosim": "cosim/cosim.json"}


class FaultError(ValueError):
    """A fault list or a record that cannot be trusted."""


def _lvs_clean_mismatch(rep):
    det = rep.get("details") if isinstance(rep, dict) else None
    if not isinstance(det, dict):
        return "no LVS details"
    if det.get("error"):
        return f"LVS did not run to a verdict: {det['error']}"
    if rep.get("match") is not False or det.get("log_verdict") != "mismatch" \
            or det.get("xref_verdict") != "mismatch":
        return (f"no LVS mismatch verdict (match {rep.get('match')!r}, log "
                f"{det.get('log_verdict')!r}, cross-reference {det.get('xref_verdict')!r})")
    return None


def lvs_joined(rep, arg, ctx):
    bad = _lvs_clean_mismatch(rep)
    if bad:
        return False, bad
    want = sorted(arg)
    got = rep["details"].get("joined_pins") or []
    if want in got:
        return True, f"pins {' and '.join(want)} on one layout net"
    return False, f"pins {want} not joined (joined: {got})"


def lvs_pin_open(rep, arg, ctx):
    bad = _lvs_clean_mismatch(rep)
    if bad:
        return False, bad
    up = rep["details"].get("unpaired_pins") or {}
    names = {str(x).lower() for side in ("layout", "reference") for x in up.get(side, [])}
    if str(arg).lower() in names:
        return True, f"pin {arg} unpaired: its net is open"
    return False, f"pin {arg} not unpaired (unpaired: {up})"


def lvs_property_error(rep, arg, ctx):
    bad = _lvs_clean_mismatch(rep)
    if bad:
        return False, bad
    devs = rep["details"].get("property_error_devices") or []
    names = {str(d.get("reference", "")).lower() for d in devs}
    if names != {str(arg["device"]).lower()}:
        return False, f"property errors on {sorted(names) or 'no device'}, not on {arg['device']} alone"
    p = arg["param"]
    for d in devs:
        a, b = (d.get("layout_sizes") or {}).get(p), (d.get("reference_sizes") or {}).get(p)
        if a is None or b is None or a == b:
            return False, f"{arg['device']}: its {p} does not differ ({a} vs {b})"
    return True, f"property error on {arg['device']} ({p})"


def lvs_ports_swapped(rep, arg, ctx):
    det = rep.get("details") if isinstance(rep, dict) else {}
    if (det or {}).get("error"):
        return False, f"LVS did not run to a verdict: {det['error']}"
    if rep.get("match") is not True:
        return False, f"the deck did not match (match {rep.get('match')!r}): not the port order alone"
    if rep.get("port_order_ok") is not False:
        return False, "the port-order check passed"
    diff = det.get("port_order_diff")
    a, b = arg
    if not isinstance(diff, list) or len(diff) != 2 or {(x[1], x[2]) for x in diff} != {(a, b), (b, a)}:
        return False, f"port order differs otherwise: {diff}"
    return True, f"ports {a} and {b} swapped in the .subckt line"


def _overlaps(m, box, margin=0.01):
    return not (m[2] < box[0] - margin or m[0] > box[2] + margin
                or m[3] < box[1] - margin or m[1] > box[3] + margin)


def drc_rule_at_planted(rep, arg, ctx):
    if not isinstance(rep, dict) or rep.get("errors_total") is None:
        return False, f"DRC did not run to a count: {rep.get('reason') if isinstance(rep, dict) else rep}"
    planted = Path(ctx["build"]) / ctx["block"] / "layout" / "planted.json"
    if not planted.is_file():
        return False, f"no planted place recorded ({planted.name})"
    pl = json.loads(planted.read_text())
    if pl.get("rule") != arg:
        return False, f"the patch planted {pl.get('rule')!r}, the list names {arg!r}"
    n = (rep.get("by_rule") or {}).get(arg, 0)
    marks = (rep.get("markers") or {}).get(arg) or []
    if not n or not marks:
        return False, f"DRC does not name {arg} (rules: {rep.get('by_rule')})"
    off = [m for m in marks if not _overlaps(m, pl["box_um"])]
    if off:
        return False, f"{arg} markers away from the planted place {pl['box_um']}: {off[:3]}"
    return True, f"{arg} named {n} times, at the planted place {pl['box_um']}"


def figures_missed(rep, arg, ctx):
    if not isinstance(rep, dict) or not isinstance(rep.get("figures"), dict):
        return False, "no figure check report"
    errs = [p for p in rep.get("problems", []) if ": MISS " not in p and ": DISAGREE " not in p]
    if errs:
        return False, f"inputs missing or unreadable: {errs[:3]}"
    missed = []
    for fid in arg:
        f = rep["figures"].get(fid)
        if not isinstance(f, dict):
            return False, f"figure {fid} not in the report"
        if not any(v == "MISS" for per in f.get("verdicts", {}).values() for v in per.values()):
            return False, f"{fid} not missed"
        worst = [f"{w['value']:.6g} at {w['where']}" for w in (f.get("worst_all") or {}).values()
                 if isinstance(w, dict) and "value" in w]
        lim = "; ".join(f"{k} {f[k]:.6g}" for k in ("min", "max") if f.get(k) is not None)
        missed.append(f"{fid} (worst {', '.join(worst) or '?'}; limit {lim or '?'})")
    return True, f"misses {', '.join(missed)}"


def figures_missed_alone(rep, arg, ctx):
    ok, note = figures_missed(rep, arg["missed"], ctx)
    if not ok:
        return False, note
    for fid in arg["passed"]:
        f = rep["figures"].get(fid)
        if not isinstance(f, dict):
            return False, f"figure {fid} not in the report"
        verd = [v for per in f.get("verdicts", {}).values() for v in per.values()]
        if not verd or any(v != "pass" for v in verd):
            return False, f"{fid} does not pass at every corner ({sorted(set(verd))})"
    return True, f"{note}; {', '.join(arg['passed'])} still pass"


def rtl_check_fails(rep, arg, ctx):
    if not isinstance(rep, dict) or not isinstance(rep.get("checks"), dict):
        return False, "no RTL testbench report"
    if rep.get("error"):
        return False, f"the testbench did not run to a verdict: {rep['error']}"
    checks = rep["checks"]
    n_fail = sum(1 for v in checks.values() if v != "pass")
    if rep.get("n_checks") != len(checks) or rep.get("n_failed") != n_fail or not checks:
        return False, (f"counts {rep.get('n_checks')}/{rep.get('n_failed')} disagree with the "
                       f"checks ({len(checks)}, {n_fail} failed)")
    if rep.get("passed") is not False:
        return False, "the testbench passed"
    v = checks.get(arg)
    if v is None:
        return False, f"no check {arg} (checks: {sorted(checks)})"
    if not (isinstance(v, str) and v.startswith("fail")):
        return False, f"check {arg} did not fail ({v!r})"
    others = sorted(k for k, x in checks.items() if x != "pass" and k != arg)
    return True, f"check {arg} {v}" + (f"; also failed: {', '.join(others)}" if others else "")


REASONS = {"lvs_joined": lvs_joined, "lvs_pin_open": lvs_pin_open,
           "lvs_property_error": lvs_property_error, "lvs_ports_swapped": lvs_ports_swapped,
           "drc_rule_at_planted": drc_rule_at_planted, "figures_missed": figures_missed,
           "figures_missed_alone": figures_missed_alone, "rtl_check_fails": rtl_check_fails}
REASON_STEP = {"lvs_joined": "lvs", "lvs_pin_open": "lvs", "lvs_property_error": "lvs",
               "lvs_ports_swapped": "lvs", "drc_rule_at_planted": "drc", "figures_missed": "check",
               "figures_missed_alone": "check", "rtl_check_fails": "rtl"}


def judge_reason(reason, report, ctx):
    """(met, note) of a planted reason {kind: argument} on a step's report (None when absent)."""
    (kind, arg), = reason.items()
    if report is None:
        return False, "the step wrote no report"
    try:
        return REASONS[kind](report, arg, ctx)
    except (KeyError, TypeError, ValueError, AttributeError) as e:
        return False, f"report not understood: {type(e).__name__}: {e}"


FIGURE_REASONS = ("figures_missed", "figures_missed_alone")


def _reason_figures(kind, arg):
    """The figures a figure reason asks to miss."""
    return list(arg["missed"]) if kind == "figures_missed_alone" else list(arg)


def _input_problems(rep):
    return [p for p in rep.get("problems", []) if not isinstance(p, str)
            or (": MISS " not in p and ": DISAGREE " not in p)]


def known_miss_verdict(record, entry):
    """(is_expected_miss, note) of a planted record of a fault listed with known_miss. True only
    when every step other than the named check ran as the list says (a setup step exited 0), the
    named check ran to a verdict (exit 0 or 1, never 2, its report written and read, no input
    missing or unreadable) and each figure named by the reason was judged at every corner of the
    report, for each source, and passes there (its limit and its cross-check): the fault is missed
    because the figure passes, not because something did not run. Otherwise the note says what
    did not run or was not judged; a caught fault says that its known_miss must be removed."""
    if not isinstance(record, dict) or not isinstance(record.get("steps"), list) \
            or not all(isinstance(x, dict) for x in record["steps"]) \
            or not isinstance(record.get("caught"), bool):
        return False, "the record is garbled (needs caught and a list of steps)"
    if record.get("patch") != entry.get("patch"):
        return False, f"the record planted {record.get('patch')!r}, the list names {entry.get('patch')!r}"
    if record.get("extra_patches"):
        return False, f"the record applied other test bugs too: {record['extra_patches']}"
    if record["caught"]:
        return False, "caught: remove its known_miss from the list"
    named = [st for st in entry["steps"] if st["must"] == "fail"]
    (kind, arg), = named[0]["reason"].items()
    if kind not in FIGURE_REASONS:
        return False, f"a known miss is judged for a figure reason only, not {kind}"
    steps = record["steps"]
    if len(steps) > len(entry["steps"]):
        return False, f"the record has {len(steps)} steps, the list {len(entry['steps'])}"
    rep = code = None
    for i, st in enumerate(entry["steps"]):
        name = st["step"] + (f" of {st['block']}" if "block" in st else "")
        if i >= len(steps):
            return False, f"{name} ({st['must']}) did not run"
        item = steps[i]
        if item.get("step") != st["step"] or item.get("must") != st["must"] \
                or item.get("block", st.get("block")) != st.get("block"):
            return False, (f"the record's step {i + 1} is {item.get('step')!r} "
                           f"({item.get('must')!r}), the list's {name} ({st['must']})")
        code = item.get("exit")
        if not isinstance(code, int) or isinstance(code, bool):
            return False, f"{name} has no exit status in the record"
        if st["must"] in ("setup", "pass") and code != 0:
            return False, f"{name} ({st['must']}) exited {code}"
        if st["must"] == "refuses" and code != 1:
            return False, f"{name} (refuses) exited {code}"
        if st["must"] == "fail":
            if code not in (0, 1):
                return False, (f"{name} exited {code}, not a verdict"
                               + (" (an input missing or unreadable)" if code == 2 else ""))
            state = item.get("report_state")
            if state != "written" or not isinstance(item.get("report"), dict):
                return False, f"{name} report {state or 'not recorded'}"
            rep, check_exit, check_name = item["report"], code, name
    if not isinstance(rep.get("figures"), dict) or not isinstance(rep.get("problems"), list) \
            or not isinstance(rep.get("pass"), bool):
        return False, f"{check_name} report garbled (needs figures, problems and pass)"
    if rep["pass"] is not (check_exit == 0):
        return False, f"{check_name} exited {check_exit} but its report says pass {rep['pass']}"
    errs = _input_problems(rep)
    if errs:
        return False, f"{check_name}: inputs missing or unreadable: {errs[:3]}"
    met, note = judge_reason(named[0]["reason"], rep, {})
    if met:
        return False, f"caught by {check_name} ({note}): remove its known_miss from the list"
    corners, sources = rep.get("corners"), rep.get("sources")
    if not isinstance(corners, list) or not corners or not isinstance(sources, list) or not sources:
        return False, f"{check_name} report names no corner or no source"
    shown = []
    for fid in _reason_figures(kind, arg):
        f = rep["figures"].get(fid)
        if not isinstance(f, dict):
            return False, f"figure {fid} not in the {check_name} report"
        for s in sources:
            verd = (f.get("verdicts") or {}).get(s) or {}
            xverd = (f.get("xverdicts") or {}).get(s) or {}
            for c in corners:
                if verd.get(c) != "pass":
                    return False, f"{fid} not judged to pass at {s} {c} ({verd.get(c) or 'no verdict'})"
                if xverd.get(c) != "agree":
                    return False, (f"{fid} at {s} {c}: its cross-check "
                                   f"{xverd.get(c) or 'not judged'}")
        if f.get("pass") is not True:
            return False, f"{fid} does not pass in the {check_name} report"
        worst = [f"{k} {w['value']:.6g} at {w['where']}" for k, w in (f.get("worst_all") or {}).items()
                 if isinstance(w, dict) and isinstance(w.get("value"), (int, float))]
        shown.append(f"{fid} ({'; '.join(worst) or 'no worst value'})")
    return True, (f"{check_name} ran to exit {check_exit}; {', '.join(shown)} judged and passing at "
                  f"{len(corners)} corners x {len(sources)} sources")


def load_list(block, blocks_dir=None, repo=None):
    """The block's fault list (validated); {} when the block has none. Patch paths are relative
    to the repository (repo, default this one)."""
    repo = Path(repo or kit.REPO)
    path = Path(blocks_dir or kit.blocks_dir()) / block / "faults.yaml"
    if not path.is_file():
        return {}
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as e:
        raise FaultError(f"{path}: not YAML: {e}") from None
    if not isinstance(data, dict) or not data:
        raise FaultError(f"{path}: not a mapping of faults")
    for fid, f in data.items():
        where = f"{path.name} {fid}"
        if not isinstance(f, dict) or not isinstance(f.get("patch"), str) or not f.get("steps"):
            raise FaultError(f"{where}: needs patch and steps")
        if not (repo / f["patch"]).is_file():
            raise FaultError(f"{where}: no patch {f['patch']}")
        fails = 0
        for st in f["steps"]:
            if not isinstance(st, dict) or st.get("step") not in STEPS or st.get("must") not in MUSTS:
                raise FaultError(f"{where}: step {st!r} not understood")
            if not isinstance(st.get("args", []), list):
                raise FaultError(f"{where}: args of {st['step']} not a list")
            if "block" in st and st["block"] != block:
                other = st["block"]
                if not isinstance(other, str) or not other or \
                        not (Path(blocks_dir or kit.blocks_dir()) / other / "block.yaml").is_file():
                    raise FaultError(f"{where}: step {st['step']} names no block of the "
                                     f"repository: {other!r}")
                if st["must"] != "setup":
                    raise FaultError(f"{where}: a step of another block ({other}) can only be a "
                                     f"setup step")
            if st["must"] == "fail":
                fails += 1
                r = st.get("reason")
                if not isinstance(r, dict) or len(r) != 1 or next(iter(r)) not in REASONS:
                    raise FaultError(f"{where}: a failing step needs one reason of {sorted(REASONS)}")
                if REASON_STEP[next(iter(r))] != st["step"]:
                    raise FaultError(f"{where}: reason {next(iter(r))} is not judged by {st['step']}")
        if fails != 1:
            raise FaultError(f"{where}: exactly one step must be the failing check ({fails})")
        km = f.get("known_miss")
        if km is not None:
            if not isinstance(km, dict) or not isinstance(km.get("analysis"), str) \
                    or not km["analysis"].strip() or not isinstance(km.get("attempts"), list) \
                    or len(km["attempts"]) < 3 or not all(isinstance(a, str) and a.strip()
                                                          for a in km["attempts"]):
                raise FaultError(f"{where}: known_miss needs an analysis and three or more attempts")
            kinds = [next(iter(st["reason"])) for st in f["steps"] if st["must"] == "fail"]
            if kinds[0] not in FIGURE_REASONS:
                raise FaultError(f"{where}: known_miss needs a figure reason ({', '.join(FIGURE_REASONS)}), "
                                 f"not {kinds[0]}")
    return data


def record_path(block, fid, build=None):
    return (Path(build) if build else kit.build_root()) / "faults" / block / f"{fid}.json"
