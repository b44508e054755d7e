"""The unmet list: every id of the specification that is not built or not met yet, every block
figure or gate that misses (from build/<b>/check.json), and every row that spec/met.yaml lists as
once met and that is not met now (a regression).

Inputs: spec/oxstep.yaml (the ids), spec/status.yaml (per id: status, what exists, reason, the
evidence that makes it met), spec/met.yaml (the ratchet), and the build outputs named by the
evidence. Exit status: non-zero on a regression or a broken input (a missing or garbled status or
ratchet file, an unknown or missing id, a garbled build output); unmet rows alone do not fail.

Evidence kinds (all must hold for a row with status 'built' to be met):
  {check: <block>}              build/<block>/check.json says pass
  {drc: <block>} {lvs: <block>} {pex: <block>} {capgate: <block>}   that gate's report, of the block's own files
                                (oxstep.check.read_gate), judged by oxstep.check
  {gds: <block>}                build/<block>/<block>.gds exists
  {fault: <id>, block: <b>, check: <step>}  build/faults/<b>/<id>.json: caught true, caught by
                                exactly that step for its planted reason, of the patch that the
                                block's fault list names now (same SHA-256)
  {fault: <id>, block: <b>, check: <step>, alone: true}  ... and its steps show the other gates
                                (drc, lvs, check) run and passing on the faulty copy
A row with status 'not built' or 'partial' is never met; 'partial' shows its evidence as its best
figure. out_of_reach (analysis, at least three recorded attempts, best) lets a once-met row stay on
the list without failing; none is out of reach now.

`python3 -m oxstep.unmet --record` adds the rows met now to spec/met.yaml (not run by make; the edited spec/met.yaml is committed).
"""
import argparse
import json
import re
import sys
from pathlib import Path

import yaml

from . import check, faults, kit, specfile

STATUS_PATH = kit.REPO / "spec" / "status.yaml"
MET_PATH = kit.REPO / "spec" / "met.yaml"
STATUSES = ("not built", "partial", "built")
GATES = ("drc", "lvs", "pex", "guardring", "capgate")


class UnmetError(ValueError):
    """A broken input: the unmet list cannot be trusted."""


def _load_yaml(path, what):
    path = Path(path)
    if not path.is_file():
        raise UnmetError(f"{what} missing: {path}")
    try:
        data = yaml.safe_load(path.read_text(encoding="utf-8"))
    except yaml.YAMLError as e:
        raise UnmetError(f"{what} {path.name}: not YAML: {e}") from None
    if not isinstance(data, dict):
        raise UnmetError(f"{what} {path.name}: not a mapping")
    return data


def _text(x):
    return isinstance(x, str) and x.strip() != ""


def validate_out_of_reach(key, oor):
    if not isinstance(oor, dict) or not _text(oor.get("analysis")) or not _text(oor.get("best")):
        raise UnmetError(f"{key}: out_of_reach needs analysis and best")
    att = oor.get("attempts")
    if not isinstance(att, list) or len(att) < 3 or not all(a for a in att):
        raise UnmetError(f"{key}: out_of_reach needs at least three recorded attempts")
    return oor


def validate_status(status, ids):
    """status.yaml data against the spec ids; UnmetError on anything malformed."""
    rows = status.get("ids")
    if not isinstance(rows, dict):
        raise UnmetError("status.yaml: no ids mapping")
    unknown = [k for k in rows if k not in ids]
    if unknown:
        raise UnmetError(f"status.yaml: unknown ids {unknown}")
    missing = [k for k in ids if k not in rows]
    if missing:
        raise UnmetError(f"status.yaml: ids missing {missing}")
    for k, r in rows.items():
        if not isinstance(r, dict):
            raise UnmetError(f"status.yaml {k}: not a mapping")
        if r.get("status") not in STATUSES:
            raise UnmetError(f"status.yaml {k}: status {r.get('status')!r} not one of {STATUSES}")
        if r["status"] != "built" and not _text(r.get("reason")):
            raise UnmetError(f"status.yaml {k}: a row not built needs a reason")
        ev = r.get("evidence", [])
        if not isinstance(ev, list):
            raise UnmetError(f"status.yaml {k}: evidence is not a list")
        if r["status"] == "built" and not ev:
            raise UnmetError(f"status.yaml {k}: 'built' needs evidence")
        for e in ev:
            validate_evidence(k, e, ids)
        if "out_of_reach" in r:
            validate_out_of_reach(k, r["out_of_reach"])
    blocks = status.get("blocks", {}) or {}
    if not isinstance(blocks, dict):
        raise UnmetError("status.yaml: blocks is not a mapping")
    for b, figs in blocks.items():
        if not isinstance(figs, dict):
            raise UnmetError(f"status.yaml blocks.{b}: not a mapping")
        for f, note in figs.items():
            if not isinstance(note, dict):
                raise UnmetError(f"status.yaml blocks.{b}.{f}: not a mapping")
            if "out_of_reach" in note:
                validate_out_of_reach(f"{b}/{f}", note["out_of_reach"])
    return rows


BLOCK_RE = re.compile(r"^[a-z][a-z0-9_]*$")


def validate_evidence(key, e, ids):
    if not isinstance(e, dict) or not e:
        raise UnmetError(f"status.yaml {key}: evidence item {e!r} is not a mapping")
    kinds = [k for k in e if k in ("check", *GATES, "gds", "fault")]
    if "fault" in e:
        if not isinstance(e["fault"], str) or not (
                (e["fault"] in ids and e["fault"].startswith("F"))
                or (e["fault"] not in ids and re.fullmatch(r"[a-z][a-z0-9_]*", e["fault"]))):
            raise UnmetError(f"status.yaml {key}: fault {e['fault']!r} is neither a fault id of "
                             f"the specification nor a block fault's name")
        if not _text(e.get("check")) or not set(e) <= {"fault", "block", "check", "alone"} \
                or not isinstance(e.get("alone", False), bool) \
                or not isinstance(e.get("block"), str) or not BLOCK_RE.match(e["block"]):
            raise UnmetError(f"status.yaml {key}: fault evidence needs fault, block, check and "
                             f"optionally alone: true")
        return
    if len(kinds) != 1 or len(e) != 1:
        raise UnmetError(f"status.yaml {key}: evidence item {e!r} not understood")
    if not isinstance(e[kinds[0]], str) or not BLOCK_RE.match(e[kinds[0]]):
        raise UnmetError(f"status.yaml {key}: evidence item {e!r} does not name a block")


def _read_json(path):
    """data, or None if the file is missing; UnmetError if garbled."""
    path = Path(path)
    if not path.is_file():
        return None
    try:
        return json.loads(path.read_text(encoding="utf-8"))
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise UnmetError(f"garbled JSON {path}: {e}") from None


def _patch_mismatch(block, fid, record, blocks_dir=None):
    """None when the record is of the patch that the block's fault list (in blocks_dir, by default
    the repository's) names now (same path and SHA-256); else why it is refused."""
    try:
        entry = faults.load_list(block, blocks_dir).get(fid)
    except faults.FaultError as exc:
        raise UnmetError(str(exc)) from None
    if entry is None:
        return f"blocks/{block}/faults.yaml lists no {fid}"
    if record.get("patch") != entry["patch"]:
        return f"it planted {record.get('patch')!r}, the list names {entry['patch']!r}"
    if record.get("extra_patches"):
        return f"it applied other test bugs too: {record['extra_patches']}"
    if record.get("patch_sha256") != kit.sha256(kit.REPO / entry["patch"]):
        return "the patch has changed since the record was made"
    return None


def judge_evidence(e, build_dir):
    """(ok, note) for one evidence item; a missing output is not met, a garbled one raises."""
    b = Path(build_dir)
    if "fault" in e:
        fid, blk, want = e["fault"], e["block"], e["check"].strip().lower()
        rel = f"build/faults/{blk}/{fid}.json"
        d = _read_json(b / "faults" / blk / f"{fid}.json")
        if d is None:
            return False, f"{rel} missing (fault test not run)"
        if not isinstance(d, dict) or d.get("id") != fid or not isinstance(d.get("caught"), bool) \
                or not isinstance(d.get("check"), str) or d.get("block") != blk \
                or not isinstance(d.get("patch"), str):
            raise UnmetError(f"{rel}: needs id {fid}, block {blk}, patch, caught (bool), check (text)")
        why = _patch_mismatch(blk, fid, d)
        if why:
            return False, f"{rel} refused: {why}"
        by = {s.strip().lower() for s in d["check"].split(",") if s.strip()}
        if d["caught"] is not True:
            return False, f"{fid} not caught by {d['check'] or 'any check'}"
        if by != {want}:
            return False, f"{fid} caught by {d['check']!r}, expected {want}"
        named = [x for x in (d.get("steps") or []) if isinstance(x, dict) and x.get("must") == "fail"]
        if len(named) != 1 or not isinstance(named[0].get("reason"), dict) \
                or named[0]["reason"].get("met") is not True:
            return False, f"{fid}: the record does not show {want} failing for the planted reason"
        if e.get("alone"):
            steps = d.get("steps")
            if not isinstance(steps, list) or not all(isinstance(x, dict) for x in steps):
                return False, f"{fid}: no steps in the record to show that {want} alone catches it"
            passed = {x.get("step") for x in steps if x.get("must") == "pass" and x.get("as_expected") is True}
            need = {"drc", "lvs", "check"} - {want}
            if not need <= passed or not all(x.get("as_expected") is True for x in steps):
                return False, (f"{fid}: caught by {want}, but the record does not show "
                               f"{', '.join(sorted(need - passed)) or 'every step'} still passing")
            return True, (f"{fid} caught by {want} alone ({', '.join(sorted(need))} still pass): "
                          f"{named[0]['reason'].get('note')}")
        return True, f"{fid} caught by {want}: {named[0]['reason'].get('note')}"
    (kind, blk), = e.items()
    if kind == "gds":
        p = b / blk / f"{blk}.gds"
        return (True, f"{blk}.gds exists") if p.is_file() else (False, f"build/{blk}/{blk}.gds missing")
    if kind == "check":
        d = _read_json(b / blk / "check.json")
        if d is None:
            return False, f"build/{blk}/check.json missing (check not run)"
        if not isinstance(d, dict) or not isinstance(d.get("pass"), bool):
            raise UnmetError(f"build/{blk}/check.json: no pass verdict")
        n = len(d.get("corners", []))
        if (d.get("scope") or {}).get("signoff") is not True:
            return False, f"build/{blk}/check.json is a partial check (scope {d.get('scope')!r}), not a sign-off"
        nj = d.get("not_judged")
        if not isinstance(nj, dict):
            raise UnmetError(f"build/{blk}/check.json: no not_judged mapping")
        if d["pass"] and nj:
            return False, (f"{blk} check pass on the judged figures ({d.get('form')}, {n} corners), "
                           f"not judged: {', '.join(sorted(nj))}")
        return d["pass"], f"{blk} check {'pass' if d['pass'] else 'FAIL'} ({d.get('form')}, {n} corners)"
    rel = check.GATE_FILES[kind]
    if not (b / blk / rel).is_file():
        return False, f"build/{blk}/{rel} missing ({kind} not run)"
    try:
        d = check.read_gate(kind, blk, b)
    except check.CheckError as exc:
        return False, f"{blk}: {exc}"
    ok, note = getattr(check, f"judge_{kind}")(d)
    return ok, f"{blk}: {note}"


def _fmt(v):
    return check.fmt(v) if check.is_number(v) else "-"


def block_rows(block, blocks_dir, build_dir, notes):
    """Rows {key, met, status, best, reason} of one block: its figures and gates from check.json,
    and its own planted faults (fault_rows)."""
    return check_rows(block, blocks_dir, build_dir, notes) + fault_rows(block, blocks_dir, build_dir)


def check_rows(block, blocks_dir, build_dir, notes):
    """Rows of one block's figures and gates from check.json."""
    rows = []
    try:
        scope = check.block_scope(block, blocks_dir)
    except check.CheckError as e:
        raise UnmetError(str(e)) from None
    if scope == "rtl":
        return rtl_rows(block, build_dir)
    if not (Path(blocks_dir) / block / "datasheet.yaml").is_file():
        rows.append({"key": f"{block}/datasheet", "met": False, "status": "not built",
                     "best": "-", "reason": f"blocks/{block}/datasheet.yaml missing"})
        return rows
    d = _read_json(Path(build_dir) / block / "check.json")
    if d is None:
        rows.append({"key": f"{block}/check", "met": False, "status": "not run", "best": "-",
                     "reason": f"build/{block}/check.json missing: run make check BLOCK={block}"})
        return rows
    if not isinstance(d, dict) or not isinstance(d.get("figures"), dict) or not isinstance(d.get("gates"), dict) \
            or not isinstance(d.get("pass"), bool):
        raise UnmetError(f"build/{block}/check.json: garbled")
    sc = d.get("scope") or {}
    if scope == "schematic" and sc.get("views") == ["schematic"] and not sc.get("corners_narrowed") \
            and sc.get("sources") == ["schematic"]:
        # no layout yet: its figures on the schematic count, and the block's missing views stand
        # as a row of their own
        rows.append({"key": f"{block}/views", "met": False, "status": "partial", "best": "-",
                     "reason": str(sc.get("note") or "schematic only")})
    elif scope == "layout" and sc.get("views") == ["schematic", "layout"] \
            and not sc.get("corners_narrowed") and sc.get("sources") == ["schematic"] \
            and sc.get("gates") is True:
        # laid out, its extracted benches not run: the schematic figures and the gates count,
        # and the extracted figures stand as a row of their own
        rows.append({"key": f"{block}/extracted", "met": False, "status": "partial", "best": "-",
                     "reason": str(sc.get("note") or "extracted figures not run")})
    elif sc.get("signoff") is not True:
        rows.append({"key": f"{block}/check", "met": False, "status": "partial", "best": "-",
                     "reason": f"build/{block}/check.json is a partial check (scope {d.get('scope')!r}): "
                               f"run make check BLOCK={block}"})
        return rows
    form = f"{d.get('form')}, {len(d.get('corners', []))} corners"
    for fid, f in d["figures"].items():
        if not isinstance(f, dict) or not isinstance(f.get("pass"), bool):
            raise UnmetError(f"build/{block}/check.json: figure {fid} garbled")
        if f.get("report") is True and f["pass"]:
            continue        # reported beside the judged figures, no limit of its own
        key = f"{block}/{fid}"
        if f.get("not_judged"):
            # a figure this check did not judge (another form, or its corner not checked)
            rows.append({"key": key, "met": False, "status": "not judged", "best": "-",
                         "reason": f"{f['not_judged']}: this check is of form {d.get('form')} "
                                   f"at {len(d.get('corners', []))} corners"
                                   + ("; `make` (the full form) judges it"
                                      if "full form" in str(f["not_judged"]) else "")})
            continue
        note = notes.get(fid, {}) if isinstance(notes, dict) else {}
        lim = check.limit_text(f.get("min"), f.get("max"), f.get("unit") or "") \
            if (f.get("min") is not None or f.get("max") is not None) else "no limit"
        worst = []
        for s, w in (f.get("worst") or {}).items():
            for side, x in w.items():
                worst.append(f"{s} {side} {_fmt(x.get('value'))} at {x.get('corner')}")
        best = []
        for s, x in (f.get("best") or {}).items():
            best.append(f"{s} {_fmt(x.get('value'))} at {x.get('corner')}")
        verds = [x for v in (f.get("verdicts") or {}).values() for x in v.values()]
        nmiss = sum(1 for x in verds if x == "MISS")
        nerr = sum(1 for x in verds if x not in ("MISS", "pass", "reported"))
        xverds = [x for v in (f.get("xverdicts") or {}).values() for x in v.values()]
        ndis = sum(1 for x in xverds if x == "DISAGREE")
        parts = []
        if nmiss:
            parts.append(f"misses {lim} at {nmiss} of {len(verds)} runs")
        if ndis:
            parts.append(f"disagrees with its cross-check at {ndis} of {len(xverds)} runs")
        if nerr or not verds:
            parts.append(f"not run or unreadable at {nerr} of {len(verds)} runs (limit {lim})")
        reason = "; ".join(parts) + f" ({form})"
        if note.get("tried"):
            reason += f"; tried: {note['tried']}"
        elif nmiss:
            reason += f"; tried: not recorded (spec/status.yaml blocks.{block}.{fid}.tried)"
        if note.get("reason"):
            reason += f"; {note['reason']}"
        rows.append({"key": key, "met": f["pass"],
                     "status": "MISS" if nmiss else "DISAGREE" if ndis else "not run",
                     "best": "worst " + "; ".join(worst) + (" -- best " + "; ".join(best) if best else "")
                     if worst else "not measured",
                     "reason": reason, "out_of_reach": note.get("out_of_reach")})
    try:
        ds_figs = check.load_datasheet(Path(blocks_dir) / block / "datasheet.yaml")["figures"]
    except check.CheckError as e:
        raise UnmetError(str(e)) from None
    for fid in ds_figs:
        if fid not in d["figures"]:
            rows.append({"key": f"{block}/{fid}", "met": False, "status": "not run", "best": "-",
                         "reason": f"in datasheet.yaml but not in build/{block}/check.json: run make check"})
    for g, v in d["gates"].items():
        if not isinstance(v, dict) or not isinstance(v.get("ok"), bool):
            raise UnmetError(f"build/{block}/check.json: gate {g} garbled")
        rows.append({"key": f"{block}/{g}", "met": v["ok"], "status": "FAIL", "best": "-",
                     "reason": str(v.get("note"))})
    if not d["pass"] and all(r["met"] for r in rows):
        probs = d.get("problems") or ["check failed"]
        rows.append({"key": f"{block}/check", "met": False, "status": "FAIL", "best": "-",
                     "reason": str(probs[0])})
    return rows


def rtl_rows(block, build_dir):
    """Rows of an RTL block: its testbench and d_cosim model gates from check.json."""
    d = _read_json(Path(build_dir) / block / "check.json")
    if d is None:
        return [{"key": f"{block}/check", "met": False, "status": "not run", "best": "-",
                 "reason": f"build/{block}/check.json missing: run make check BLOCK={block}"}]
    if not isinstance(d, dict) or not isinstance(d.get("gates"), dict) \
            or not isinstance(d.get("pass"), bool) or not (d.get("scope") or {}).get("rtl"):
        raise UnmetError(f"build/{block}/check.json: garbled or not an RTL block's check")
    rows = []
    for g in ("rtl", "cosim"):
        v = d["gates"].get(g)
        if not isinstance(v, dict) or not isinstance(v.get("ok"), bool):
            rows.append({"key": f"{block}/{g}", "met": False, "status": "not run", "best": "-",
                         "reason": f"build/{block}/check.json has no {g} gate"})
            continue
        rows.append({"key": f"{block}/{g}", "met": v["ok"], "status": "FAIL", "best": "-",
                     "reason": str(v.get("note"))})
    if not d["pass"] and all(r["met"] for r in rows):
        rows.append({"key": f"{block}/check", "met": False, "status": "FAIL", "best": "-",
                     "reason": str((d.get("problems") or ["check failed"])[0])})
    return rows


def fault_rows(block, blocks_dir, build_dir):
    """Rows of the block's own planted faults (blocks/<b>/faults.yaml) whose ids are not the
    specification's (those are judged through spec/status.yaml's evidence): met when the record
    of the listed patch says caught; 'not run' when there is no record. A fault with known_miss
    shows its analysis (KNOWN MISS) only when its record shows an expected miss
    (faults.known_miss_verdict: everything ran and the reason's figures pass); otherwise the row
    says what did not run or was not judged."""
    try:
        lst = faults.load_list(block, blocks_dir)
    except faults.FaultError as e:
        raise UnmetError(str(e)) from None
    rows = []
    for fid, entry in lst.items():
        if re.fullmatch(r"F\d+", str(fid)):
            continue
        key = f"{block}/fault/{fid}"
        ev = {"fault": fid, "block": block, "check": next(
            st["step"] for st in entry["steps"] if st["must"] == "fail")}
        must = f"{entry.get('about', '')}: must be caught by {ev['check']}"
        path = faults.record_path(block, fid, build_dir)
        if not path.is_file():
            rows.append({"key": key, "met": False, "status": "not run", "best": "-",
                         "reason": f"build/faults/{block}/{fid}.json missing (fault test not "
                                   f"run: tests/test_faults.py); {must}"})
            continue
        ok, note = judge_evidence(ev, build_dir)
        km = entry.get("known_miss")
        if km is not None and not ok:
            record = _read_json(path)
            why = _patch_mismatch(block, fid, record, blocks_dir)
            expected, km_note = (False, f"record refused: {why}") if why \
                else faults.known_miss_verdict(record, entry)
            if expected:
                rows.append({"key": key, "met": False, "status": "KNOWN MISS", "best": km_note,
                             "reason": f"{' '.join(km['analysis'].split())} Attempts: "
                                       + "; ".join(km["attempts"])})
            else:
                rows.append({"key": key, "met": False, "status": "NOT CAUGHT", "best": note,
                             "reason": f"listed as a known miss, but not an expected miss: "
                                       f"{km_note}; {must}"})
        else:
            rows.append({"key": key, "met": ok, "status": "NOT CAUGHT", "best": note,
                         "reason": must})
    return rows


def evaluate(spec_copy, status, met, build_dir, blocks_dir):
    """The rows of the list and the regressions. Raises UnmetError on a broken input."""
    ids = spec_copy["ids"]
    srows = validate_status(status, ids)
    met_rows = met.get("met")
    if met_rows is None:
        met_rows = []
    if not isinstance(met_rows, list) or not all(isinstance(x, str) for x in met_rows):
        raise UnmetError("met.yaml: met is not a list of row names")
    rows = []
    for rid, info in ids.items():
        st = srows[rid]
        notes = [judge_evidence(e, build_dir) for e in st.get("evidence", [])]
        ok = st["status"] == "built" and bool(notes) and all(n[0] for n in notes)
        best = "; ".join(n[1] for n in notes) if notes else (st.get("best") or "-")
        reason = st.get("reason") or ""
        if st["status"] == "built" and not ok:
            best = "; ".join(n[1] for n in notes if n[0]) or "-"
            reason = "; ".join(n[1] for n in notes if not n[0]) + (f"; {reason}" if reason else "")
        status_txt = {"not built": "not built", "partial": "partial",
                      "built": "met" if ok else "built, not met"}[st["status"]]
        rows.append({"key": rid, "met": ok, "status": status_txt, "best": best, "reason": reason,
                     "kind": info.get("kind"), "out_of_reach": st.get("out_of_reach")})
    blocks = sorted(p.name for p in Path(blocks_dir).iterdir() if (p / "block.yaml").is_file()) \
        if Path(blocks_dir).is_dir() else []
    bnotes = status.get("blocks", {}) or {}
    for b in blocks:
        rows += block_rows(b, blocks_dir, build_dir, bnotes.get(b, {}))
    keys = {r["key"] for r in rows}
    for m in met_rows:
        if m not in keys and not (m.split("/")[0] in blocks and "/" in m):
            raise UnmetError(f"met.yaml: unknown row {m!r}")
    regressions, stretch_missed = [], []
    bykey = {r["key"]: r for r in rows}
    for m in met_rows:
        r = bykey.get(m)
        if r is None:
            r = {"key": m, "met": False, "status": "missing", "best": "-",
                 "reason": "listed as met but no longer reported"}
            rows.append(r)
            bykey[m] = r
        if r["met"]:
            continue
        if r.get("out_of_reach"):
            r["status"] = "out of reach"
            r["reason"] = f"{r['out_of_reach']['analysis']} (best {r['out_of_reach']['best']}; " \
                          f"{len(r['out_of_reach']['attempts'])} attempts)"
        elif r.get("kind") == "stretch":
            r["status"] = "regressed (stretch)"
            stretch_missed.append(m)
        else:
            r["status"] = "REGRESSION"
            regressions.append(m)
    unmet = [r for r in rows if not r["met"]]
    newly = [r["key"] for r in rows if r["met"] and r["key"] not in met_rows]
    return {"rows": unmet, "regressions": regressions, "stretch_regressed": stretch_missed,
            "newly_met": newly, "met_now": [r["key"] for r in rows if r["met"]]}


def render(res):
    head = ["id", "status", "best figure", "reason"]
    rows = [[r["key"], r["status"], r["best"], r["reason"]] for r in res["rows"]]
    w = [max([len(head[i])] + [len(str(x[i])) for x in rows]) for i in range(3)]
    lines = [f"UNMET LIST ({len(rows)} rows, {len(res['regressions'])} regressions)",
             " | ".join(head[i].ljust(w[i]) if i < 3 else head[i] for i in range(4))]
    lines.append("-+-".join("-" * x for x in w) + "-+-" + "-" * 6)
    for r in rows:
        lines.append(" | ".join(str(r[i]).ljust(w[i]) if i < 3 else str(r[i]) for i in range(4)))
    if res["regressions"]:
        lines.append("")
        lines.append("REGRESSIONS (rows once met, missed now): " + ", ".join(res["regressions"]))
    if res["newly_met"]:
        lines.append("")
        lines.append("met now, not yet in spec/met.yaml (python3 -m oxstep.unmet --record): "
                     + ", ".join(res["newly_met"]))
    return "\n".join(lines)


def run(status_path=None, met_path=None, copy_path=None, build_dir=None, blocks_dir=None):
    try:
        spec_copy = specfile.load_copy(copy_path)
    except specfile.SpecError as e:
        raise UnmetError(str(e)) from None
    if not isinstance(spec_copy.get("ids"), dict):
        raise UnmetError("spec/oxstep.yaml: no ids")
    status = _load_yaml(status_path or STATUS_PATH, "status file")
    met = _load_yaml(met_path or MET_PATH, "ratchet file")
    return evaluate(spec_copy, status, met, Path(build_dir) if build_dir else kit.build_root(),
                    Path(blocks_dir) if blocks_dir else kit.blocks_dir())


def step(block=None, status_path=None, met_path=None, copy_path=None, build_dir=None, blocks_dir=None,
         quiet=False, **_opts):
    bdir = Path(blocks_dir) if blocks_dir else kit.blocks_dir()
    if block is not None and not (bdir / block / "block.yaml").is_file():
        print(f"UNMET LIST: broken input: unknown block {block!r} (no blocks/{block}/block.yaml)")
        return 2
    try:
        res = run(status_path, met_path, copy_path, build_dir, blocks_dir)
    except UnmetError as e:
        print(f"UNMET LIST: broken input: {e}")
        return 2
    if not quiet:
        print(render(res))
    return 1 if res["regressions"] else 0


def record_met(met_path=None, **kw):
    """Add the rows met now to met.yaml (keeps the rows already there)."""
    met_path = Path(met_path or MET_PATH)
    res = run(met_path=met_path, **kw)
    data = _load_yaml(met_path, "ratchet file")
    rows = list(data.get("met") or [])
    rows += [k for k in res["newly_met"] if k not in rows]
    text = met_path.read_text(encoding="utf-8")
    head = "".join(l + "\n" for l in text.splitlines() if l.startswith("#"))
    met_path.write_text(head + yaml.safe_dump({"met": rows}, default_flow_style=False, sort_keys=False))
    return res["newly_met"]


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m oxstep.unmet")
    ap.add_argument("--record", action="store_true", help="add the rows met now to spec/met.yaml")
    args = ap.parse_args(argv)
    if args.record:
        try:
            added = record_met()
        except UnmetError as e:
            print(f"broken input: {e}")
            return 2
        print("added to spec/met.yaml: " + (", ".join(added) if added else "nothing"))
        return 0
    return step()


if __name__ == "__main__":
    sys.exit(main())
