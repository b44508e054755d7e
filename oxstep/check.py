"""The figure check: each figure of blocks/<b>/datasheet.yaml against its min and/or max at every
corner of the chosen form, for the schematic and the extracted netlist, plus the DRC, LVS and PEX
verdicts. Writes build/<b>/check.json and prints the figure table; exits non-zero on any miss.

Each figure's value is also judged against its independent cross-check at every corner and on
each netlist, with the tolerance that datasheet.yaml declares for that figure (`crosscheck_tol`:
{abs: a} for |value - crosscheck| <= a, or {ratio: [lo, hi]} for lo <= value/crosscheck <= hi);
a disagreement fails like a limit miss, and a tolerance that would not catch a factor of 2 at the
cross-check's value (6.02 dB for a figure in dB) is an error.

Anything that cannot be read is a failure, never a pass, a zero or a skip: a missing or garbled
result file, a missing figure or cross-check value, a value that is not a finite number, a result
file naming another block, source or corner, a result of another netlist than the block's own (its
SHA-256 differs), a figure without a limit or a cross-check tolerance, a missing or malformed
DRC/LVS/PEX report, or a report of another block or of other files than build/<b>/ holds (the
SHA-256 of the GDS, CDL or extracted netlist it names differs, or it is an override run's).
The judging functions (judge, figure_limits, crosscheck_tol, agree, worst_*, judge_drc, judge_lvs,
judge_pex, evaluate) take plain data and return verdicts; step() does the file reading and printing.
"""
import json
import math
from pathlib import Path

import yaml

from . import kit

SOURCES = ("schematic", "extracted")


class CheckError(ValueError):
    """An input of the check is missing or garbled."""


# ---------------------------------------------------------------- pure judging functions

def is_number(x):
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def figure_limits(fid, entry):
    """(lo, hi) of a datasheet figure; either may be None but not both. CheckError if garbled."""
    if not isinstance(entry, dict):
        raise CheckError(f"figure {fid}: entry is not a mapping")
    if not isinstance(entry.get("unit"), str) or not entry["unit"].strip():
        raise CheckError(f"figure {fid}: no unit")
    lo, hi = entry.get("min"), entry.get("max")
    report = entry.get("report", False)
    if report not in (True, False):
        raise CheckError(f"figure {fid}: report is not true or false: {report!r}")
    if report:
        if lo is not None or hi is not None or "min" in entry or "max" in entry:
            raise CheckError(f"figure {fid}: a reported figure (report: true) has no limit")
        return None, None
    if lo is None and hi is None:
        raise CheckError(f"figure {fid}: neither min nor max")
    for name, v in (("min", lo), ("max", hi)):
        if name in entry and not is_number(v):
            raise CheckError(f"figure {fid}: {name} is not a finite number: {v!r}")
    if lo is not None and hi is not None and lo > hi:
        raise CheckError(f"figure {fid}: min {lo} > max {hi}")
    return lo, hi


def judge(value, lo, hi):
    """(ok, note): lo <= value <= hi, a bound of None not applying; equality passes."""
    if not is_number(value):
        return False, f"not a finite number: {value!r}"
    if lo is None and hi is None:
        return False, "no limit"
    if lo is not None and value < lo:
        return False, f"{value:.6g} < min {lo:.6g}"
    if hi is not None and value > hi:
        return False, f"{value:.6g} > max {hi:.6g}"
    return True, "pass"


FACTOR_TWO_DB = 20 * math.log10(2)


def crosscheck_tol(fid, entry):
    """('abs', a) or ('ratio', lo, hi) from a figure's crosscheck_tol; CheckError if garbled."""
    t = entry.get("crosscheck_tol") if isinstance(entry, dict) else None
    if not isinstance(t, dict) or len(t) != 1:
        raise CheckError(f"figure {fid}: no crosscheck_tol ({{abs: a}} or {{ratio: [lo, hi]}})")
    if "abs" in t:
        a = t["abs"]
        if not is_number(a) or a < 0:
            raise CheckError(f"figure {fid}: crosscheck_tol abs is not a number >= 0: {a!r}")
        return ("abs", a)
    if "ratio" in t:
        r = t["ratio"]
        if not (isinstance(r, list) and len(r) == 2 and all(is_number(x) for x in r)
                and 0 < r[0] <= 1 <= r[1]):
            raise CheckError(f"figure {fid}: crosscheck_tol ratio is not [lo <= 1 <= hi]: {r!r}")
        return ("ratio", r[0], r[1])
    raise CheckError(f"figure {fid}: crosscheck_tol {t!r} not understood")


def tol_text(tol, unit=""):
    if tol[0] == "abs":
        return f"abs(value - x) <= {tol[1]:.6g}{' ' + unit if unit else ''}"
    return f"{tol[1]:.6g} <= value/x <= {tol[2]:.6g}"


def agree(value, cross, tol):
    """(ok, note): the figure's value against its cross-check within tol; equality at a bound
    passes."""
    if not is_number(value) or not is_number(cross):
        return False, f"not finite numbers: {value!r}, {cross!r}"
    if tol[0] == "abs":
        d = value - cross
        if abs(d) > tol[1]:
            return False, f"{value:.6g} vs x {cross:.6g}: differs by {d:+.6g} (tolerance {tol[1]:.6g})"
        return True, "agree"
    if cross == 0 or (value != 0 and (value > 0) != (cross > 0)):
        return False, f"{value:.6g} vs x {cross:.6g}: no ratio of the same sign"
    r = value / cross
    if not tol[1] <= r <= tol[2]:
        return False, f"{value:.6g} vs x {cross:.6g}: ratio {r:.6g} outside [{tol[1]:.6g}, {tol[2]:.6g}]"
    return True, "agree"


def catches_factor_two(cross, tol, unit=""):
    """True when tol rejects a value twice and half the cross-check value (for a figure in dB:
    6.02 dB above and below it)."""
    if unit == "dB":
        if tol[0] != "abs":
            return False
        return tol[1] < FACTOR_TWO_DB
    if cross == 0:
        return False
    return not agree(2 * cross, cross, tol)[0] and not agree(cross / 2, cross, tol)[0]


def _numbers(values):
    if not values:
        raise CheckError("no values to reduce")
    for c, v in values.items():
        if not is_number(v):
            raise CheckError(f"value at {c} is not a finite number: {v!r}")
    return values


def worst_low(values):
    """(corner, value) of the lowest value: the worst case of a min limit."""
    _numbers(values)
    c = min(values, key=lambda k: values[k])
    return c, values[c]


def worst_high(values):
    """(corner, value) of the highest value: the worst case of a max limit."""
    _numbers(values)
    c = max(values, key=lambda k: values[k])
    return c, values[c]


def worst_for_limit(values, lo, hi):
    """{'low': (corner, value)} for a min limit, {'high': ...} for a max limit, both for two-sided."""
    out = {}
    if lo is not None:
        out["low"] = worst_low(values)
    if hi is not None:
        out["high"] = worst_high(values)
    if not out:
        raise CheckError("no limit")
    return out


def best_for_limit(values, lo, hi):
    """The value farthest inside the limit: highest for a min limit, lowest for a max limit; for a
    two-sided limit the value with the largest margin to the nearer bound."""
    _numbers(values)
    if lo is not None and hi is not None:
        c = max(values, key=lambda k: min(values[k] - lo, hi - values[k]))
    elif lo is not None:
        c = max(values, key=lambda k: values[k])
    else:
        c = min(values, key=lambda k: values[k])
    return c, values[c]


def limit_text(lo, hi, unit=""):
    u = f" {unit}" if unit else ""
    if lo is not None and hi is not None:
        return f"{lo:.6g} .. {hi:.6g}{u}"
    if lo is not None:
        return f">= {lo:.6g}{u}"
    return f"<= {hi:.6g}{u}"


def _int(x):
    return isinstance(x, int) and not isinstance(x, bool)


def _pass_field(d, name):
    """A report's own 'pass' or 'passed' field, when it has one, must be exactly true."""
    for key in ("pass", "passed"):
        if key in d and d[key] is not True:
            why = d.get("error") or d.get("reason")
            return f"{name}: its own verdict is {key}={d[key]!r}" + (f" ({why})" if why else "")
    return None


def judge_drc(d):
    """drc.json: errors_total an integer equal to the sum of by_rule's counts, and zero (and its
    own pass field, if any, true)."""
    if not isinstance(d, dict):
        return False, "drc.json is not a mapping"
    tot, by = d.get("errors_total"), d.get("by_rule")
    if not _int(tot) or tot < 0:
        return False, f"drc.json: errors_total is not a count: {tot!r}"
    if not isinstance(by, dict) or not all(isinstance(k, str) and _int(v) and v >= 0 for k, v in by.items()):
        return False, f"drc.json: by_rule is not a mapping of rule to count: {by!r}"
    if sum(by.values()) != tot:
        return False, f"drc.json: by_rule sums to {sum(by.values())}, errors_total is {tot}"
    if tot != 0:
        rules = ", ".join(f"{k}: {v}" for k, v in sorted(by.items()) if v)
        return False, f"DRC: {tot} errors ({rules})"
    bad = _pass_field(d, "drc.json")
    if bad:
        return False, bad
    return True, "DRC: 0 errors"


def judge_lvs(d):
    """lvs.json: match and port_order_ok both exactly true (and its own pass field, if any; and no
    property errors or black box in its details, if it lists them)."""
    if not isinstance(d, dict):
        return False, "lvs.json is not a mapping"
    notes = []
    for key in ("match", "port_order_ok"):
        if key not in d:
            notes.append(f"lvs.json: no {key}")
        elif d[key] is not True:
            notes.append(f"LVS: {key} is {d[key]!r}")
    bad = _pass_field(d, "lvs.json")
    if bad:
        notes.append(bad)
    det = d.get("details")
    if isinstance(det, dict):
        if det.get("property_errors"):
            notes.append(f"LVS: property errors {det['property_errors']!r:.200}")
        if det.get("black_box"):
            notes.append(f"LVS: black box {det['black_box']!r:.200}")
    if notes:
        return False, "; ".join(notes)
    return True, "LVS: netlists match, port order as declared"


def judge_pex(d):
    """pex.json: present, naming the route that ran (and its own pass field, if any, true)."""
    if not isinstance(d, dict):
        return False, "pex.json is not a mapping"
    route = d.get("route")
    if not isinstance(route, str) or not route.strip():
        return False, f"pex.json: no route named ({route!r})"
    bad = _pass_field(d, "pex.json")
    if bad:
        return False, bad
    return True, f"PEX: route {route.strip()}"


GUARDRING_ITEMS = ("ring", "closed", "contacts", "devices_inside", "connected")


def judge_rule_report(d, report, items, label, ok_text):
    """A layout rule's report (guardring.json, capgate.json): its pass field exactly true and
    every item of the rule judged and ok. Returns (ok, note)."""
    if not isinstance(d, dict):
        return False, f"{report} is not a mapping"
    got = d.get("items")
    if not isinstance(got, dict):
        return False, f"{report}: no items"
    bad = []
    for k in items:
        it = got.get(k)
        if not isinstance(it, dict) or it.get("ok") is not True:
            note = it.get("note") if isinstance(it, dict) else "missing"
            bad.append(f"{k}: {note}")
    if bad:
        return False, f"{label}: " + "; ".join(bad)
    if d.get("pass") is not True:
        return False, f"{report}: its own verdict is pass={d.get('pass')!r}"
    return True, f"{label}: {ok_text}"


def judge_guardring(d):
    """guardring.json: the guard-ring rule (specification L3)."""
    return judge_rule_report(d, "guardring.json", GUARDRING_ITEMS, "guard ring",
                             "closed, contacted, every device inside, on its net")


CAPGATE_ITEMS = ("inventory", "centroid", "dummy_ring", "neighbourhood", "mirror")


def judge_capgate(d):
    """capgate.json: the capacitor-array rule (specification L2)."""
    return judge_rule_report(d, "capgate.json", CAPGATE_ITEMS, "capacitor array",
                             "unit cells as the table, common centroid, dummy ring, mirrored")


def result_figures(data, block, source, corner):
    """The figures mapping of one result file's data; CheckError if it names another
    block/source/corner or lacks a figures mapping."""
    if not isinstance(data, dict):
        raise CheckError("result is not a mapping")
    for key, want in (("block", block), ("source", source), ("corner", corner)):
        if data.get(key) != want:
            raise CheckError(f"result names {key} {data.get(key)!r}, expected {want!r}")
    figs = data.get("figures")
    if not isinstance(figs, dict):
        raise CheckError("result has no figures mapping")
    return figs


def evaluate_stretch(datasheet, figs, problems):
    """The specification's stretch rows (datasheet.yaml `stretch: {id: {figure, min|max}}`),
    judged on the values of their figure at every corner and source: printed, gating nothing; a
    value that was not read is 'not judged' and the row is then not met. A garbled entry or a
    stretch row of a figure the datasheet does not have is a problem (fails)."""
    out = {}
    st = datasheet.get("stretch") if isinstance(datasheet, dict) else None
    if st is None:
        return out
    if not isinstance(st, dict):
        problems.append("datasheet.yaml: stretch is not a mapping")
        return out
    for sid, e in st.items():
        if not isinstance(e, dict) or not isinstance(e.get("figure"), str) or e["figure"] not in figs:
            problems.append(f"stretch {sid}: no figure of the datasheet named")
            continue
        lo, hi = e.get("min"), e.get("max")
        if (lo is None) == (hi is None) or not is_number(lo if lo is not None else hi):
            problems.append(f"stretch {sid}: needs one finite min or max")
            continue
        f = figs[e["figure"]]
        verd, vals = {}, {}
        for s, byc in f["values"].items():
            for c, v in byc.items():
                if v is None:       # not read: not judged, so the row is not met
                    verd[f"{s}:{c}"] = "not judged"
                    continue
                ok, _ = judge(v, lo, hi)
                vals[f"{s}:{c}"] = v
                verd[f"{s}:{c}"] = "meets" if ok else "MISSES"
        worst = (worst_for_limit(vals, lo, hi) if vals else {})
        out[sid] = {"figure": e["figure"], "min": lo, "max": hi, "unit": f.get("unit"),
                    "verdicts": verd, "values": vals,
                    "worst": {k: {"where": w, "value": v} for k, (w, v) in worst.items()},
                    "met": bool(verd) and all(x == "meets" for x in verd.values())}
    return out


def evaluate(block, datasheet, results, gates, corners, sources=SOURCES, form=None, figures_only=False):
    """Judge everything. results: {(source, corner_name): data dict or CheckError}; gates:
    {'drc': data or CheckError, 'lvs': ..., 'pex': ...}. Returns the report (pass: bool).
    figures_only judges no gate; the report's scope then says so (it is not a sign-off)."""
    problems = []
    full_scope = not figures_only and list(sources) == list(SOURCES)
    rep = {"block": block, "form": form, "corners": list(corners), "sources": list(sources),
           "scope": {"sources": list(sources), "gates": not figures_only, "signoff": full_scope},
           "figures": {}, "gates": {}, "problems": problems, "misses": 0}
    if not sources:
        problems.append("no source to check")
    figs = datasheet.get("figures") if isinstance(datasheet, dict) else None
    if not isinstance(figs, dict) or not figs:
        problems.append("datasheet.yaml: no figures")
        figs = {}
    for s in sources:
        if s not in SOURCES:
            problems.append(f"unknown source {s!r}")
    for c in corners:
        try:
            kit.parse_corner(c)
        except ValueError as e:
            problems.append(str(e))
    file_errors = set()
    for fid, entry in figs.items():
        fr = {"values": {}, "crosscheck": {}, "verdicts": {}, "xverdicts": {}, "worst": {},
              "best": {}, "pass": False}
        rep["figures"][fid] = fr
        tol = None
        try:
            lo, hi = figure_limits(fid, entry)
        except CheckError as e:
            problems.append(str(e))
            fr["error"] = str(e)
            lo = hi = None
        try:
            tol = crosscheck_tol(fid, entry)
        except CheckError as e:
            problems.append(str(e))
            fr.setdefault("error", str(e))
        unit = entry.get("unit") if isinstance(entry, dict) else None
        fr["report"] = bool(isinstance(entry, dict) and entry.get("report") is True)
        fr.update(description=(entry or {}).get("description") if isinstance(entry, dict) else None,
                  unit=unit, min=lo, max=hi,
                  crosscheck_tol=list(tol) if tol else None)
        ok_all = "error" not in fr
        # a figure the datasheet asks at the typical corner only (corners: typical)
        fc = entry.get("corners") if isinstance(entry, dict) else None
        if fc not in (None, "typical"):
            problems.append(f"figure {fid}: corners {fc!r} (only 'typical' or none)")
            ok_all = False
        fcorners = [c for c in corners if c == kit.corner_name(kit.TYPICAL)] \
            if fc == "typical" else list(corners)
        # a figure of the full form only (forms: [full]): not judged in the short form
        ff = entry.get("forms") if isinstance(entry, dict) else None
        if ff not in (None, ["full"]):
            problems.append(f"figure {fid}: forms {ff!r} (only [full] or none)")
            ok_all = False
        if ff == ["full"] and form != "full":
            fcorners = []
            fr["not_judged"] = "full form only"
        elif not fcorners and fc == "typical":
            fr["not_judged"] = "typical corner only, not in the corners checked"
        elif not fcorners:
            fr["not_judged"] = "no corner checked"
        fr["corners"] = fcorners
        for s in sources:
            vals, xc, verd, xverd = {}, {}, {}, {}
            for c in fcorners:
                data = results.get((s, c))
                try:
                    try:
                        if data is None:
                            raise CheckError("no result")
                        if isinstance(data, Exception):
                            raise data
                        figs_sc = result_figures(data, block, s, c)
                    except CheckError as e:
                        verd[c] = xverd[c] = f"ERROR: {e}"
                        ok_all = False
                        if (s, c) not in file_errors:
                            file_errors.add((s, c))
                            problems.append(f"{s} {c}: {e}")
                        continue
                    if fid not in figs_sc:
                        xverd[c] = "ERROR: no value"
                        raise CheckError(f"figure {fid} missing")
                    v = figs_sc[fid]
                    if not is_number(v):
                        xverd[c] = "ERROR: no value"
                        raise CheckError(f"figure {fid} is not a finite number: {v!r}")
                    vals[c] = v
                    if lo is None and hi is None and fr.get("report"):
                        verd[c] = "reported"
                    elif lo is None and hi is None:
                        verd[c] = "ERROR: no limit"
                        ok_all = False
                    else:
                        ok, note = judge(v, lo, hi)
                        verd[c] = "pass" if ok else "MISS"
                        if not ok:
                            ok_all = False
                            problems.append(f"{fid} {s} {c}: MISS {note}")
                            rep["misses"] += 1
                    x = data.get("crosscheck")
                    x = x.get(fid) if isinstance(x, dict) else None
                    if not is_number(x):
                        xverd[c] = "ERROR: no cross-check value"
                        ok_all = False
                        problems.append(f"{fid} {s} {c}: cross-check value missing or not a "
                                        f"finite number: {x!r}")
                        continue
                    xc[c] = x
                    if tol is None:
                        xverd[c] = "ERROR: no tolerance"
                        ok_all = False
                    elif not catches_factor_two(x, tol, unit or ""):
                        xverd[c] = "ERROR: tolerance too loose"
                        ok_all = False
                        problems.append(f"{fid} {s} {c}: cross-check tolerance {tol_text(tol, unit)} "
                                        f"would not catch a factor of 2 at x = {x:.6g}")
                    else:
                        ok, note = agree(v, x, tol)
                        xverd[c] = "agree" if ok else "DISAGREE"
                        if not ok:
                            ok_all = False
                            problems.append(f"{fid} {s} {c}: DISAGREE {note}")
                            rep["misses"] += 1
                except CheckError as e:
                    verd[c] = f"ERROR: {e}"
                    ok_all = False
                    problems.append(f"{fid} {s} {c}: {e}")
            fr["values"][s] = {c: vals.get(c) for c in fcorners}
            fr["crosscheck"][s] = {c: xc.get(c) for c in fcorners}
            fr["verdicts"][s] = verd
            fr["xverdicts"][s] = xverd
            if vals and (lo is not None or hi is not None):
                fr["worst"][s] = {k: {"corner": c, "value": v}
                                  for k, (c, v) in worst_for_limit(vals, lo, hi).items()}
                bc, bv = best_for_limit(vals, lo, hi)
                fr["best"][s] = {"corner": bc, "value": bv}
        # worst over both sources together
        allv = {f"{s}:{c}": v for s in sources for c, v in fr["values"][s].items() if v is not None}
        if allv and fr["report"]:
            fr["range_all"] = {"low": dict(zip(("where", "value"), worst_low(allv))),
                               "high": dict(zip(("where", "value"), worst_high(allv)))}
        if allv and (lo is not None or hi is not None):
            fr["worst_all"] = {k: {"where": w, "value": v} for k, (w, v) in worst_for_limit(allv, lo, hi).items()}
            bw, bv = best_for_limit(allv, lo, hi)
            fr["best_all"] = {"where": bw, "value": bv}
        agreed = sum(1 for s in sources for x in fr["xverdicts"][s].values() if x == "agree")
        # a figure judged at no corner is 'not judged', never a pass
        fr["pass"] = (ok_all and bool(fcorners) and len(allv) == len(sources) * len(fcorners)
                      and agreed == len(sources) * len(fcorners))
    # runs that a bench had to repeat (another step cap after a timestep collapse), each attempt
    # named, and the values each result reports beside its figures (notes, never judged)
    rep["retries"], rep["notes"] = [], {}
    for (s, c), data in sorted(results.items()):
        if s not in sources or c not in corners or not isinstance(data, dict):
            continue
        att = (data.get("run") or {}).get("attempts") or {}
        for b, lst in sorted(att.items()) if isinstance(att, dict) else ():
            if isinstance(lst, list) and len(lst) > 1:
                rep["retries"].append({"source": s, "corner": c, "bench": b, "attempts": lst})
        if isinstance(data.get("notes"), dict) and data["notes"]:
            rep["notes"].setdefault(s, {})[c] = data["notes"]
    rep["stretch"] = evaluate_stretch(datasheet, rep["figures"], problems)
    judges = {"drc": judge_drc, "lvs": judge_lvs, "pex": judge_pex, "guardring": judge_guardring}
    judges["capgate"] = judge_capgate
    for name in [g for g in GATE_FILES if g in gates or g in BASE_GATES]:
        judge_fn = judges[name]
        if figures_only:
            break
        d = gates.get(name)
        if d is None:
            ok, note = False, f"{name}.json missing"
        elif isinstance(d, Exception):
            ok, note = False, str(d)
        else:
            ok, note = judge_fn(d)
            if not ok:
                rep["misses"] += 1
        rep["gates"][name] = {"ok": ok, "note": note}
        if not ok:
            problems.append(note)
    # figures that this check could not judge (another form, or no corner of theirs checked):
    # listed, never passed; the check passes on what it judged and says it is not complete
    rep["not_judged"] = {fid: f["not_judged"] for fid, f in rep["figures"].items()
                         if f.get("not_judged")}
    judged = [f for f in rep["figures"].values() if not f.get("not_judged")]
    rep["pass"] = (not problems and bool(judged)
                   and all(f["pass"] for f in judged)
                   and all(g["ok"] for g in rep["gates"].values()))
    rep["complete"] = rep["pass"] and not rep["not_judged"]
    return rep


# ---------------------------------------------------------------- file reading

def read_json(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"missing {path.name} ({path.parent.name}/)")
    try:
        return json.loads(path.read_text(encoding="utf-8"))
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise CheckError(f"garbled JSON in {path.parent.name}/{path.name}: {e}") from None


def load_datasheet(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"missing {path}")
    try:
        data = yaml.safe_load(path.read_text(encoding="utf-8"))
    except yaml.YAMLError as e:
        raise CheckError(f"{path}: not YAML: {e}") from None
    if not isinstance(data, dict) or not isinstance(data.get("figures"), dict) or not data["figures"]:
        raise CheckError(f"{path}: no figures mapping")
    return data


GATE_FILES = {"drc": "drc/drc.json", "lvs": "lvs/lvs.json", "pex": "pex/pex.json",
              "guardring": "guardring/guardring.json"}
# capgate (specification L2): for a block whose block.yaml has cap_array; read like guardring
# (block, top cell, the GDS's SHA-256)
GATE_FILES["capgate"] = "capgate/capgate.json"
# the gates of every block; guardring only for a block whose block.yaml names a guard_ring net
BASE_GATES = ("drc", "lvs", "pex")


def block_gates(block, blocks_dir=None):
    """(gates, uses) of a block: the gates its check judges (BASE_GATES, plus guardring when its
    block.yaml names a guard_ring net, specification L3) and the blocks its benches use (block.yaml
    `uses`); CheckError when block.yaml cannot be read."""
    try:
        data = kit.read_block_yaml((Path(blocks_dir) if blocks_dir else kit.blocks_dir()) / block
                                   / "block.yaml")
    except kit.KitError as e:
        raise CheckError(str(e)) from None
    uses = data.get("uses") or []
    if not isinstance(uses, list) or not all(isinstance(b, str) for b in uses):
        raise CheckError(f"{block}/block.yaml: uses is not a list of blocks")
    gates = BASE_GATES + (("guardring",) if data.get("guard_ring") is not None else ())
    return gates + (("capgate",) if data.get("cap_array") is not None else ()), uses


def own_files(bdir, block):
    """The block's own files under build/<b>/ that its reports must name: {kind: Path}. An RTL
    block's (block.yaml kind: rtl) model for d_cosim stands for both netlist sources."""
    bdir = Path(bdir)
    try:
        info = kit.read_block_yaml(kit.blocks_dir() / block / "block.yaml")
    except kit.KitError:
        info = {}
    if info.get("kind") == "rtl":
        so = bdir / f"{info.get('top', block)}.so"
        return {"schematic": so, "extracted": so}
    return {"gds": bdir / f"{block}.gds", "cdl": bdir / f"{block}.cdl",
            "schematic": bdir / f"{block}.spice", "extracted": bdir / "pex" / f"{block}_pex.spice"}


def identity_problem(d, block, wants):
    """None when report d names `block`, is no override run's, and names each file of wants
    ({report field: (sha256 or None, what)}) with that SHA-256; else the reason it is refused."""
    if not isinstance(d, dict):
        return "not a mapping"
    if d.get("block") != block:
        return f"names block {d.get('block')!r}, expected {block!r}"
    if d.get("override", False) is not False:
        return "is the report of a run on other files (override), not of the block's own"
    for field, (want, what) in wants.items():
        got = d.get(field)
        if want is None:
            return f"cannot be tied to the block's {what}: the file is missing"
        if got != want:
            return (f"judged another {what} ({field} {str(got)[:12]}..., the block's is "
                    f"{want[:12]}...)")
    return None


def read_gate(name, block, build_dir=None):
    """A gate report of the block (drc, lvs, pex, guardring) whose identity matches the block's own
    files (and, for guardring, whose ring net vss_net is block.yaml's guard_ring net); CheckError
    when missing, garbled, of another block, of other files or of another ring net."""
    bdir = (Path(build_dir) if build_dir else kit.build_root()) / block
    rel = GATE_FILES[name]
    d = read_json(bdir / rel)
    files = own_files(bdir, block)
    gds = (kit.sha256_or_none(files["gds"]), "GDS")
    wants = {"drc": {"gds_sha256": gds},
             "lvs": {"gds_sha256": gds, "netlist_sha256": (kit.sha256_or_none(files["cdl"]), "CDL netlist")},
             "pex": {"gds_sha256": gds},
             "guardring": {"gds_sha256": gds}, "capgate": {"gds_sha256": gds}}[name]
    why = identity_problem(d, block, wants)
    if why:
        raise CheckError(f"{rel} refused: it {why}")
    if name in ("drc", "guardring", "capgate") and d.get("top") != block:
        raise CheckError(f"{rel} refused: it judged top cell {d.get('top')!r}, expected {block!r}")
    if name == "guardring":
        try:
            net = kit.read_block_yaml(kit.blocks_dir() / block / "block.yaml").get("guard_ring")
        except kit.KitError as e:
            raise CheckError(f"{rel} refused: no guard_ring net to compare with: {e}") from None
        if not isinstance(net, str) or d.get("vss_net") != net:
            raise CheckError(f"{rel} refused: it judged a ring on net {d.get('vss_net')!r}, "
                             f"block.yaml's guard_ring is {net!r}")
    return d


def read_result(block, source, corner, build_dir=None, uses_of=()):
    """One result file, refused (CheckError) unless it names the SHA-256 of the block's own netlist
    of that source and, for each block in uses_of (block.yaml `uses`), that block's netlist of the
    same source as build/ holds it now."""
    bdir = (Path(build_dir) if build_dir else kit.build_root()) / block
    d = read_json(bdir / "results" / source / f"{corner}.json")
    run = d.get("run") if isinstance(d, dict) else None
    got = run.get("netlist_sha256") if isinstance(run, dict) else None
    want = kit.sha256_or_none(own_files(bdir, block)[source])
    if want is None:
        raise CheckError(f"results/{source}/{corner}.json cannot be tied to the {source} netlist: "
                         f"the netlist is missing")
    if got != want:
        raise CheckError(f"results/{source}/{corner}.json refused: it simulated another netlist "
                         f"(netlist_sha256 {str(got)[:12]}..., the block's is {want[:12]}...)")
    # the other blocks its benches instantiate (block.yaml uses): their netlists as they are now
    uses = run.get("uses", {})
    want_uses = list(uses_of or ())
    if not isinstance(uses, dict) or sorted(uses) != sorted(want_uses):
        raise CheckError(f"results/{source}/{corner}.json refused: it names the used blocks "
                         f"{sorted(uses) if isinstance(uses, dict) else uses!r}, block.yaml uses "
                         f"{sorted(want_uses)}")
    broot = bdir.parent
    for ub in want_uses:
        w = kit.sha256_or_none(own_files(broot / ub, ub)[source])
        g = (uses.get(ub) or {}).get("netlist_sha256")
        if w is None or g != w:
            raise CheckError(f"results/{source}/{corner}.json refused: it used another {ub} "
                             f"{source} netlist than build/{ub} holds")
    return d


def collect(block, corners, sources=SOURCES, build_dir=None, gate_names=BASE_GATES, uses_of=()):
    """Read result files and gate reports from build_dir/<block>; errors become CheckError values."""
    bdir = Path(build_dir) if build_dir else kit.build_root()
    results, stray = {}, []
    for s in sources:
        for c in corners:
            try:
                results[(s, c)] = read_result(block, s, c, bdir, uses_of)
            except CheckError as e:
                results[(s, c)] = e
    rdir = bdir / block / "results"
    if rdir.is_dir():
        for sub in sorted(rdir.iterdir()):
            if sub.is_dir() and sub.name not in SOURCES:
                stray.append(f"results/{sub.name}: unknown source")
            elif sub.is_dir():
                for f in sorted(sub.glob("*.json")):
                    try:
                        kit.parse_corner(f.stem)
                    except ValueError:
                        stray.append(f"results/{sub.name}/{f.name}: unknown corner")
    gates = {}
    for name in gate_names:
        try:
            gates[name] = read_gate(name, block, bdir)
        except CheckError as e:
            gates[name] = e
    return results, gates, stray


def parse_sources(sources):
    """None -> both; 'schematic' or 'schematic,extracted' or a list -> a list; CheckError if unknown."""
    if sources is None:
        return list(SOURCES)
    if isinstance(sources, str):
        sources = [x.strip() for x in sources.split(",") if x.strip()]
    sources = list(sources)
    bad = [x for x in sources if x not in SOURCES]
    if bad or not sources or len(set(sources)) != len(sources):
        raise CheckError(f"sources {sources!r}: each one of {SOURCES}, once")
    return sources


def block_scope(block, blocks_dir=None):
    """What a block's check can judge: 'full' (every source and gate), 'schematic' (block.yaml
    `views: [schematic]`: no layout yet, so the schematic figures only; the rest is on the unmet
    list), 'layout' (`views: [schematic, layout]`: the layout's gates and the schematic figures;
    the extracted figures on the unmet list) or 'rtl' (kind: rtl: its testbench and d_cosim model reports). CheckError if unreadable."""
    try:
        data = kit.read_block_yaml((Path(blocks_dir) if blocks_dir else kit.blocks_dir()) / block
                                   / "block.yaml")
    except kit.KitError as e:
        raise CheckError(str(e)) from None
    if data.get("kind") == "rtl":
        return "rtl"
    views = data.get("views")
    if views is None:
        return "full"
    if views == ["schematic"]:
        return "schematic"
    if views == ["schematic", "layout"]:
        return "layout"
    raise CheckError(f"{block}/block.yaml: views {views!r} (only [schematic], [schematic, layout] "
                     f"or none)")


def run_rtl(block, build_dir=None, blocks_dir=None):
    """An RTL block's check: its testbench report (rtl.json) passed and its d_cosim model
    (cosim.json) passed and was built from the RTL files as they are now (SHA-256 of each); a
    report that is missing, garbled or not a mapping fails its gate."""
    bdir = (Path(build_dir) if build_dir else kit.build_root()) / block
    src = (Path(blocks_dir) if blocks_dir else kit.blocks_dir()) / block
    rep = {"block": block, "form": None, "corners": [], "sources": [], "figures": {},
           "scope": {"rtl": True, "signoff": True}, "gates": {}, "problems": [], "misses": 0,
           "not_judged": {}}
    try:
        info = kit.read_block_yaml(src / "block.yaml")
        files = info.get("rtl")
        if not isinstance(files, list) or not all(isinstance(f, str) and f for f in files):
            raise CheckError("block.yaml: rtl is not a list of files")
        want = {f: kit.sha256(src / f) for f in files}
        if not want:
            raise CheckError("block.yaml names no rtl files")
    except (kit.KitError, OSError, CheckError) as e:
        rep["problems"].append(str(e))
        rep["pass"] = False
        return rep
    for name in ("rtl", "cosim"):
        try:
            d = read_json(bdir / name / f"{name}.json")
            if not isinstance(d, dict):
                raise CheckError(f"{name}.json is not a mapping")
            if d.get("block") != block:
                raise CheckError(f"{name}.json names block {d.get('block')!r}")
            got = d.get("rtl")
            if not isinstance(got, dict):
                raise CheckError(f"{name}.json: rtl is not a mapping of file to SHA-256")
            if sorted(Path(k).name for k in got) != sorted(Path(k).name for k in want) or \
                    sorted(map(str, got.values())) != sorted(want.values()):
                raise CheckError(f"{name}.json judged other RTL files than blocks/{block} holds now")
            if name == "rtl":
                tb = info.get("testbench")
                tb_sha = kit.sha256_or_none(src / tb) if isinstance(tb, str) and tb else None
                tbs = d.get("testbench")
                if tb_sha is None or not isinstance(tbs, dict) or list(tbs.values()) != [tb_sha]:
                    raise CheckError("rtl.json judged another testbench than block.yaml names now "
                                     "(or the testbench is missing)")
            ok = d.get("passed") is True
            err = f": {d['error']}" if d.get("error") else ""
            why = "" if ok else f" (passed={d.get('passed')!r}{err})"
            if name == "cosim" and ok:
                so = bdir / f"{info.get('top', block)}.so"
                ok = d.get("so_sha256") is not None and so.is_file() and kit.sha256(so) == d["so_sha256"]
                why = "" if ok else f" ({so.name} missing or not the library cosim.json names)"
            note = f"{name}.json: {'pass' if ok else 'FAIL'}{why}"
        except CheckError as e:
            ok, note = False, f"{name}.json refused or unreadable: {e}"
        rep["gates"][name] = {"ok": ok, "note": note}
        if not ok:
            rep["problems"].append(note)
            rep["misses"] += 1
    rep["pass"] = not rep["problems"]
    rep["complete"] = rep["pass"]
    return rep


def run(block, form="short", blocks_dir=None, build_dir=None, sources=SOURCES, figures_only=False,
        only=None):
    """Read everything and judge it: the report (without writing or printing). only: a subset of
    the form's corner names (a narrower check: no sign-off)."""
    corners = [kit.corner_name(c) for c in kit.corners(form)]
    if only is not None:
        bad = [c for c in only if c not in corners]
        if bad or not only:
            raise CheckError(f"corners {only!r}: each one of form {form}'s")
        corners = [c for c in corners if c in only]
    bdir = Path(blocks_dir) if blocks_dir else kit.blocks_dir()
    try:
        scope = block_scope(block, bdir)
    except CheckError as e:
        rep = evaluate(block, {}, {}, {}, corners, sources, form, figures_only)
        rep["problems"].insert(0, str(e))
        rep["pass"] = False
        return rep
    if scope == "rtl":
        return run_rtl(block, build_dir, bdir)
    if scope == "schematic":
        # no layout yet: the schematic figures only (the layout, its gates and the extracted
        # figures stand on the unmet list)
        sources = [s for s in sources if s == "schematic"]
        figures_only = True
    if scope == "layout":
        sources = [s for s in sources if s == "schematic"]
    try:
        ds = load_datasheet(bdir / block / "datasheet.yaml")
    except CheckError as e:
        ds = None
        err = str(e)
    gate_err = None
    try:
        gate_names, uses = block_gates(block, bdir)
    except CheckError as e:
        gate_names, uses, gate_err = BASE_GATES, (), str(e)
    results, gates, stray = collect(block, corners, sources, build_dir,
                                    () if scope == "schematic" else gate_names, uses)
    rep = evaluate(block, ds or {}, results, gates, corners, sources, form, figures_only)
    if only is not None:
        rep["scope"]["signoff"] = False
        rep["scope"]["corners_narrowed"] = list(corners)
    if scope == "layout":
        rep["scope"]["views"] = ["schematic", "layout"]
        rep["scope"]["signoff"] = False
        rep["scope"]["note"] = ("the layout's gates and the schematic figures (block.yaml views: "
                                "[schematic, layout]): the extracted figures are not run")
    if scope == "schematic":
        rep["scope"]["views"] = ["schematic"]
        rep["scope"]["note"] = ("schematic only (block.yaml views): the layout, DRC, LVS, "
                                "extraction and the extracted figures are not built")
    if ds is None:
        rep["problems"].insert(0, err)
        rep["pass"] = False
    if gate_err:
        rep["problems"].insert(0, gate_err)
        rep["pass"] = False
    if stray:
        stray = [s for s in stray if not (scope in ("schematic", "layout")
                                          and s.startswith("results/extracted"))]
        rep["problems"] += stray
        rep["pass"] = rep["pass"] and not stray
    return rep


# ---------------------------------------------------------------- printing

def fmt(v):
    return "-" if v is None else f"{v:.6g}"


def render(rep):
    lines = []
    corners = rep["corners"]
    figs = rep["figures"]
    lines.append(f"FIGURE CHECK {rep['block']}: {rep['form']} form, {len(corners)} corners, "
                 f"sources {', '.join(rep['sources'])}")
    if rep.get("scope", {}).get("rtl"):
        lines.append(f"RTL block: its testbench and d_cosim model reports")
    elif rep.get("scope", {}).get("note"):
        lines.append(f"partial check (not a sign-off): {rep['scope']['note']}")
    elif not rep.get("scope", {}).get("signoff", True):
        lines.append("partial check (not a sign-off): " + ("figures only, DRC/LVS/PEX not judged; "
                     if not rep["scope"]["gates"] else "") + f"sources {', '.join(rep['sources'])}")
    for s in rep["sources"]:
        lines.append("")
        lines.append(f"== {rep['block']} / {s}")
        head = ["corner"] + list(figs)
        rows = [["limit"] + [limit_text(f.get("min"), f.get("max"), f.get("unit") or "")
                             if (f.get("min") is not None or f.get("max") is not None) else
                             ("reported" if f.get("report") else "NO LIMIT")
                             for f in figs.values()]]
        for c in corners:
            row = [c]
            for f in figs.values():
                if c not in f.get("corners", corners):
                    row.append("(NOT JUDGED)" if f.get("not_judged") else "(typical only)")
                    continue
                v = f["values"].get(s, {}).get(c)
                verd = f["verdicts"].get(s, {}).get(c, "ERROR")
                row.append(f"{fmt(v)} {verd}" if not verd.startswith("ERROR") else "ERROR")
            rows.append(row)
        w = [max(len(str(r[i])) for r in [head] + rows) for i in range(len(head))]
        for r in [head] + rows:
            lines.append(" | ".join(str(x).ljust(w[i]) for i, x in enumerate(r)))
        lines.append("")
        lines.append(f"== {rep['block']} / {s}: cross-checks (the independent route's value, "
                     f"and whether the figure agrees with it)")
        rows = [["tolerance"] + [tol_text(tuple(f["crosscheck_tol"]), f.get("unit") or "")
                                 if f.get("crosscheck_tol") else "NO TOLERANCE" for f in figs.values()]]
        for c in corners:
            row = [c]
            for f in figs.values():
                if c not in f.get("corners", corners):
                    row.append("-")
                    continue
                x = f["crosscheck"].get(s, {}).get(c)
                xv = f.get("xverdicts", {}).get(s, {}).get(c, "ERROR")
                row.append(f"{fmt(x)} {xv}" if not xv.startswith("ERROR") else f"{fmt(x)} {xv[:40]}")
            rows.append(row)
        w = [max(len(str(r[i])) for r in [head] + rows) for i in range(len(head))]
        for r in [head] + rows:
            lines.append(" | ".join(str(x).ljust(w[i]) for i, x in enumerate(r)))
    lines.append("")
    lines.append("worst value per figure (min limit: lowest; max limit: highest; two-sided: both)")
    for fid, f in figs.items():
        parts = []
        for s in rep["sources"]:
            wst = f["worst"].get(s)
            if not wst:
                parts.append(f"{s}: not run")
                continue
            parts.append(f"{s}: " + ", ".join(f"{side} {fmt(x['value'])} at {x['corner']}"
                                              for side, x in wst.items()))
        lim = limit_text(f.get("min"), f.get("max"), f.get("unit") or "") \
            if (f.get("min") is not None or f.get("max") is not None) else \
            ("reported, no limit" if f.get("report") else "NO LIMIT")
        if f.get("report") and f.get("range_all"):
            ra = f["range_all"]
            parts = [f"range {fmt(ra['low']['value'])} ({ra['low']['where']}) .. "
                     f"{fmt(ra['high']['value'])} ({ra['high']['where']})"]
        verds = [v for s in rep["sources"] for v in f["verdicts"].get(s, {}).values()]
        xverds = [v for s in rep["sources"] for v in f.get("xverdicts", {}).get(s, {}).values()]
        state = f"NOT JUDGED ({f['not_judged']})" if f.get("not_judged") else \
            "pass" if f["pass"] else ("MISS" if "MISS" in verds else
                                          "DISAGREES with its cross-check" if "DISAGREE" in xverds
                                          else "ERROR (not run or unreadable)")
        lines.append(f"  {fid} [{lim}] {state}: " + "; ".join(parts))
    for sid, st in (rep.get("stretch") or {}).items():
        lim = limit_text(st["min"], st["max"], st.get("unit") or "")
        wst = "; ".join(f"worst {fmt(x['value'])} at {x['where']}" for x in st["worst"].values())
        nmiss = sum(1 for v in st["verdicts"].values() if v == "MISSES")
        nnot = sum(1 for v in st["verdicts"].values() if v not in ("meets", "MISSES"))
        n = len(st["verdicts"])
        state = "met" if st["met"] else "; ".join(
            ([f"MISSED at {nmiss} of {n}"] if nmiss else [])
            + ([f"not judged at {nnot} of {n} (no value)"] if nnot or not n else []))
        lines.append(f"  STRETCH {sid} ({st['figure']} [{lim}], printed, gating nothing): "
                     f"{state}; {wst}")
    lines.append("")
    for name, g in rep["gates"].items():
        lines.append(f"{name.upper()}: {'pass' if g['ok'] else 'FAIL'}: {g['note']}")
    if rep["problems"]:
        lines.append("")
        lines.append(f"problems ({len(rep['problems'])}):")
        shown = rep["problems"][:60]
        lines += [f"  {p}" for p in shown]
        if len(rep["problems"]) > len(shown):
            lines.append(f"  ... {len(rep['problems']) - len(shown)} more in check.json")
    lines.append("")
    for r in rep.get("retries") or []:
        tried = "; ".join(f"{a.get('override') or 'first run'}: {a.get('error') or 'ran through'}"
                          for a in r["attempts"])
        lines.append(f"RETRIED {r['bench']} ({r['source']}, {r['corner']}), the last attempt's "
                     f"figures count: {tried}")
    nj = rep.get("not_judged") or {}
    if nj:
        lines.append(f"NOT JUDGED by this check ({len(nj)}, never counted as a pass; on the unmet "
                     f"list): " + "; ".join(f"{k} ({v})" for k, v in nj.items()))
    lines.append(f"CHECK {rep['block']}: {'PASS' if rep['pass'] else 'FAIL'}"
                 + (f" on the judged figures, {len(nj)} NOT JUDGED" if nj else ""))
    return "\n".join(lines)


def step(block, form="short", blocks_dir=None, build_dir=None, quiet=False, sources=None,
         figures_only=False, corners=None, **_opts):
    """make check BLOCK=<b>: 0 when every figure meets its limit at every corner of the form for
    each source, and DRC, LVS and PEX pass; 1 when a value misses its limit or a gate report says
    fail; 2 when nothing misses but an input is missing or unreadable (never a pass). sources (e.g. 'schematic') and figures_only narrow the
    check for the planted-fault tests; check.json then records the narrower scope."""
    try:
        sources = parse_sources(sources)
    except CheckError as e:
        print(f"CHECK {block}: FAIL: {e}")
        return 2
    try:
        rep = run(block, form, blocks_dir=blocks_dir, build_dir=build_dir, sources=sources,
                  figures_only=bool(figures_only), only=corners)
    except CheckError as e:
        print(f"CHECK {block}: FAIL: {e}")
        return 2
    out = (Path(build_dir) if build_dir else kit.build_root()) / block
    out.mkdir(parents=True, exist_ok=True)
    (out / "check.json").write_text(json.dumps(rep, indent=1, sort_keys=False) + "\n")
    if not quiet:
        print(render(rep))
    if rep["pass"]:
        return 0
    return 1 if rep["misses"] else 2
