"""Write blocks/<b>/datasheet.md from blocks/<b>/datasheet.yaml and the build outputs: each figure's
limit, bench, cross-check and derivation; its values per corner for the schematic and the extracted
netlist with the worst values; the DRC, LVS and PEX verdicts; and the run that made them (command,
corner set, git commit, date). A value that was not measured shows 'not run', never a number.

The scope is the figure check's (oxstep.check.run): for a block whose block.yaml says
`views: [schematic]` the schematic's figures only, and the datasheet says that the layout, its gates
and the extracted figures were not run. A reported figure (report: true) shows its range, a figure
asked at the typical corner only (corners: typical) says so at the other corners, and the
specification's stretch rows are shown beside the figures (printed, gating nothing).

A figure's need (datasheet.yaml `need: {min and/or max, by, derivation}`: what a user of the block
needs, beside the limit, which never changes) is printed beside its limit, with its own verdict
over the same values; the figure check judges the limit only. A garbled need fails the step.

Exit status: 0 when the datasheet is written with every figure of its scope measured at every
corner of the form; 1 when something was not run or an input is missing (the file is still written
when the datasheet.yaml can be read). Misses against the limits are shown and are the figure
check's gate.
"""
import datetime
import re
import subprocess
from pathlib import Path

from . import check, kit

STEP_OF_SOURCE = {"schematic": "sim", "extracted": "pexsim"}
ABS_PATH = re.compile(r"(?<![\w.])/(?:[\w.+-]+/)*[\w.+-]+")


def scrub(text, roots=()):
    """Replace machine paths in text: known roots by '.', other absolute paths by their last part."""
    s = str(text)
    for r in roots:
        s = s.replace(str(r), ".")
    return ABS_PATH.sub(lambda m: "<path>/" + m.group(0).rsplit("/", 1)[-1], s)


def git_commit(repo=None):
    """'<sha>' or '<sha>-dirty' (tracked or untracked changes); 'unknown (...)' if git fails."""
    repo = Path(repo or kit.REPO)
    try:
        sha = subprocess.run(["git", "rev-parse", "HEAD"], cwd=repo, stdout=subprocess.PIPE,
                             stderr=subprocess.PIPE, text=True, check=True).stdout.strip()
        st = subprocess.run(["git", "status", "--porcelain"], cwd=repo, stdout=subprocess.PIPE,
                            stderr=subprocess.PIPE, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as e:
        return f"unknown (git failed: {type(e).__name__})"
    return sha + ("-dirty" if st.strip() else "")


def fmt(v):
    return "not run" if not check.is_number(v) else f"{v:.5g}"


def _limit(f):
    if f.get("report") and f.get("min") is None and f.get("max") is None:
        return "reported (no limit)"
    if f.get("min") is None and f.get("max") is None:
        return "NO LIMIT"
    return check.limit_text(f.get("min"), f.get("max"), f.get("unit") or "")


NEED_KEYS = {"min", "max", "by", "derivation"}


def need_of(fid, entry):
    """A figure's need as {'min', 'max', 'by', 'derivation'} (min or max may be None), or None
    when it has none. check.CheckError when it is garbled: not a mapping, an unknown key, no
    finite min or max, min above max, no `by`."""
    if not isinstance(entry, dict) or "need" not in entry:
        return None
    n = entry["need"]
    if not isinstance(n, dict):
        raise check.CheckError(f"figure {fid}: need is not a mapping: {n!r}")
    extra = set(n) - NEED_KEYS
    if extra:
        raise check.CheckError(f"figure {fid}: need has unknown keys {sorted(extra)}")
    lo, hi = n.get("min"), n.get("max")
    if lo is None and hi is None:
        raise check.CheckError(f"figure {fid}: need has neither min nor max")
    for name, v in (("min", lo), ("max", hi)):
        if name in n and not check.is_number(v):
            raise check.CheckError(f"figure {fid}: need {name} is not a finite number: {v!r}")
    if lo is not None and hi is not None and lo > hi:
        raise check.CheckError(f"figure {fid}: need min {lo} > max {hi}")
    if not isinstance(n.get("by"), str) or not n["by"].strip():
        raise check.CheckError(f"figure {fid}: need without `by` (whose need it is)")
    return {"min": lo, "max": hi, "by": n["by"].strip(),
            "derivation": str(n.get("derivation") or "").strip()}


def needs_of(ds):
    """{fid: need} of every figure of a datasheet.yaml that has one; check.CheckError if garbled."""
    figs = ds.get("figures") if isinstance(ds, dict) else None
    out = {}
    for fid, entry in (figs or {}).items():
        n = need_of(fid, entry)
        if n is not None:
            out[fid] = n
    return out


def need_text(n, unit=""):
    return "need " + check.limit_text(n["min"], n["max"], unit)


def _limit_with_need(f, need):
    return _limit(f) + (f" ({need_text(need, f.get('unit') or '')})" if need else "")


def need_verdict(f, need, sources):
    """The need judged over the figure's values, one per corner and netlist: 'met at N of N'
    (every value run and within the need), 'MISSED at k of N', or 'not judged ...' when a value
    is missing."""
    vals = [(s, c, v) for s in sources for c, v in f["values"].get(s, {}).items()]
    if f.get("not_judged"):
        return f"not judged in this form ({f['not_judged']})"
    if not vals:
        return "not judged (not run)"
    missed = [(s, c) for s, c, v in vals if v is not None and not check.judge(v, need["min"], need["max"])[0]]
    unrun = sum(1 for _, _, v in vals if v is None)
    if missed:
        return f"MISSED at {len(missed)} of {len(vals)}" + (f" ({unrun} not run)" if unrun else "")
    if unrun:
        return f"not judged at {unrun} of {len(vals)} (not run)"
    return f"met at {len(vals)} of {len(vals)}"


def _worst_text(f, source, corners=None):
    """The worst value(s) of a figure with a limit, the range of a reported one; the corners run."""
    vals = {c: v for c, v in f["values"].get(source, {}).items() if v is not None}
    if f.get("report") and vals:
        (lc, lv), (hc, hv) = check.worst_low(vals), check.worst_high(vals)
        text = f"range {fmt(lv)} at {lc} .. {fmt(hv)} at {hc}"
    elif f["worst"].get(source):
        text = "; ".join(f"{side} {fmt(x['value'])} at {x['corner']}"
                         for side, x in f["worst"][source].items())
    else:
        return "not run"
    tot = len(f["values"].get(source, {}))
    part = "" if len(vals) == tot else f" (only {len(vals)} of {tot} corners run)"
    if corners is not None and f.get("corners", corners) != list(corners):
        part += " (typical corner only)"
    return text + part


def _verdict(f, sources):
    if f.get("not_judged"):
        return f"not judged in this form ({f['not_judged']})"
    verds = [v for s in sources for v in f["verdicts"].get(s, {}).values()]
    xverds = [v for s in sources for v in f.get("xverdicts", {}).get(s, {}).values()]
    if any(v == "MISS" for v in verds):
        return "MISS"
    if any(v == "DISAGREE" for v in xverds):
        return "DISAGREES with its cross-check"
    if any(v != "agree" for v in xverds) or len(xverds) != len(verds):
        return "incomplete (cross-check not judged at some corners)"
    if not verds or any(v not in ("pass", "reported") for v in verds):
        return "incomplete (not run at some corners)"
    return "reported" if all(v == "reported" for v in verds) else "pass"


def _flat(d, head=""):
    """{'a': {'b': 1}} -> {'a.b': 1}."""
    out = {}
    for k, v in d.items():
        key = f"{head}{k}"
        if isinstance(v, dict):
            out.update(_flat(v, key + "."))
        else:
            out[key] = v
    return out


def _cell(s):
    return str(s).replace("|", "\\|").replace("\n", " ").strip()


def _stretch_state(st):
    n = len(st["verdicts"])
    nmiss = sum(1 for v in st["verdicts"].values() if v == "MISSES")
    nnot = sum(1 for v in st["verdicts"].values() if v not in ("meets", "MISSES"))
    if st["met"]:
        return "met"
    return "; ".join(([f"MISSED at {nmiss} of {n}"] if nmiss else [])
                     + ([f"not judged at {nnot} of {n} (no value)"] if nnot or not n else []))


def render(block, ds, rep, run_info, results, png=None, layout=None):
    figs = ds.get("figures", {})
    needs = needs_of(ds)
    srcs = rep["sources"]
    scope = rep.get("scope", {})
    # what this block's scope leaves out (block.yaml views: [schematic]), said wherever it shows
    left_out = scope.get("note") or ("" if scope.get("signoff", True) else "a narrower check")
    views = f" (block.yaml views: [{', '.join(scope['views'])}])" if scope.get("views") else ""
    no_source = {s: (f"not run: no {s} netlist{views}" if views else f"not run: {left_out}")
                 for s in check.SOURCES}
    no_gate = f"no layout{views}" if views else left_out
    L = [f"# {block}: datasheet", "",
         f"Written by `{run_info['command']}` from `blocks/{block}/datasheet.yaml` (limits, benches, "
         f"derivations) and the results under `build/{block}/`. Do not edit by hand.", ""]
    L += ["## Run", "", "| item | value |", "|---|---|",
          f"| command | `{run_info['command']}` |",
          f"| corner set | {rep['form']} ({len(rep['corners'])} corners) |",
          f"| git commit | {run_info['commit']} |",
          f"| date | {run_info['date']} |",
          f"| figure check | {'PASS' if rep['pass'] else 'FAIL'}"
          + (f" on the judged figures; not judged: {', '.join(rep['not_judged'])}"
             if rep.get("not_judged") else "")
          + ("" if scope.get("signoff", True) else " (not a sign-off: see scope)") + " |"]
    if left_out:
        L.append(f"| scope | {_cell(left_out)} |")
    for s in srcs:
        runs = sorted({scrub(r, run_info.get("roots", ())) for r in results.get(s, [])})
        L.append(f"| results, {s} | " + ("; ".join(_cell(r) for r in runs) if runs else "not run") + " |")
    for s in check.SOURCES:
        if s not in srcs:
            L.append(f"| results, {s} | {_cell(no_source[s])} |")
    L.append("")
    cond = ds.get("conditions")
    if isinstance(cond, dict) and cond:
        L += ["## Conditions", "", "| condition | value |", "|---|---|"]
        L += [f"| {_cell(k)} | {_cell(v)} |" for k, v in cond.items()]
        L.append("")
    L += ["## Figures", "", "worst: the lowest value for a min limit, the highest for a max limit, both "
          "for a two-sided limit, over the corners run.", "",
          "| id | figure | limit | bench | cross-check | agreement | " + " | ".join(f"worst, {s}" for s in srcs)
          + " | verdict |", "|---" * (7 + len(srcs)) + "|"]
    for fid, f in rep["figures"].items():
        e = figs.get(fid) if isinstance(figs.get(fid), dict) else {}
        L.append(f"| {fid} | {_cell(e.get('description', ''))} | {_limit_with_need(f, needs.get(fid))} | {_cell(e.get('bench', ''))} | "
                 f"{_cell(e.get('crosscheck', ''))} | "
                 f"{check.tol_text(tuple(f['crosscheck_tol']), f.get('unit') or '') if f.get('crosscheck_tol') else 'none declared'} | "
                 + " | ".join(_cell(_worst_text(f, s, rep["corners"])) for s in srcs)
                 + f" | {_verdict(f, srcs)} |")
    L.append("")
    if needs:
        L += ["## Needs beside the limits", "",
              "A need is what a user of the block needs; the limit beside it does not change. "
              "The figure check judges the limit; the need is judged here over the same values.", "",
              "| id | limit | need | by | " + " | ".join(f"worst, {s}" for s in srcs)
              + " | need verdict |", "|---" * (5 + len(srcs)) + "|"]
        for fid, n in needs.items():
            f = rep["figures"].get(fid)
            if f is None:
                continue
            L.append(f"| {fid} | {_limit(f)} | {check.limit_text(n['min'], n['max'], f.get('unit') or '')} | "
                     f"{_cell(n['by'])} | "
                     + " | ".join(_cell(_worst_text(f, s, rep["corners"])) for s in srcs)
                     + f" | {need_verdict(f, n, srcs)} |")
        L.append("")
    stretch = rep.get("stretch") or {}
    if stretch:
        L += ["## Stretch rows", "", "The specification's stretch figures: printed, gating nothing.", "",
              "| id | figure | limit | worst | verdict |", "|---|---|---|---|---|"]
        for sid, st in stretch.items():
            worst = "; ".join(f"{fmt(x['value'])} at {x['where']}" for x in st["worst"].values())
            L.append(f"| {_cell(sid)} | {_cell(st['figure'])} | "
                     f"{check.limit_text(st['min'], st['max'], st.get('unit') or '')} | "
                     f"{_cell(worst) or 'not run'} | {_stretch_state(st)} |")
        L.append("")
    benches = ds.get("benches")
    if isinstance(benches, dict) and benches:
        L += ["## Benches", "", "| bench | what it runs |", "|---|---|"]
        L += [f"| {_cell(k)} | {_cell(v)} |" for k, v in benches.items()]
        L.append("")
    L += ["## Derivation of the limits", ""]
    for fid in rep["figures"]:
        e = figs.get(fid) if isinstance(figs.get(fid), dict) else {}
        L += [f"### {fid}", "", str(e.get("derivation") or "no derivation given").strip(), ""]
        if fid in needs:
            n = needs[fid]
            L += [f"Need {check.limit_text(n['min'], n['max'], e.get('unit') or '')} ({n['by']}): "
                  + (n["derivation"] or "no derivation given"), ""]
    der = ds.get("derivation")
    if isinstance(der, dict) and der:
        L += ["## Design derivation", ""]
        for k, v in der.items():
            L += [f"### {k}", "", str(v).strip(), ""]
    elif isinstance(der, str) and der.strip():
        L += ["## Design derivation", "", der.strip(), ""]
    for s in srcs:
        L += [f"## Values per corner: {s}", ""]
        L.append("| corner | " + " | ".join(rep["figures"]) + " |")
        L.append("|---" * (1 + len(rep["figures"])) + "|")
        L.append("| limit | " + " | ".join(_limit_with_need(f, needs.get(fid))
                                         for fid, f in rep["figures"].items()) + " |")
        for c in rep["corners"]:
            cells = []
            for f in rep["figures"].values():
                if c not in f.get("corners", rep["corners"]):
                    cells.append(f"{f['not_judged']}" if f.get("not_judged") else "typical corner only")
                    continue
                v = f["values"].get(s, {}).get(c)
                verd = f["verdicts"].get(s, {}).get(c, "")
                if v is None:
                    cells.append("not run")
                else:
                    x = f.get("crosscheck", {}).get(s, {}).get(c)
                    xv = f.get("xverdicts", {}).get(s, {}).get(c, "not judged")
                    xv = {"agree": "agrees", "DISAGREE": "**DISAGREES**"}.get(xv, xv)
                    cells.append(fmt(v) + (" **MISS**" if verd == "MISS" else "")
                                 + f" (x-check {fmt(x)}, {_cell(xv)})")
            L.append(f"| {c} | " + " | ".join(cells) + " |")
        L.append("| worst | " + " | ".join(_cell(_worst_text(f, s, rep["corners"]))
                                         for f in rep["figures"].values()) + " |")
        L.append("")
    for s in check.SOURCES:
        if s not in srcs:
            L += [f"## Values per corner: {s}", "", _cell(no_source[s]), ""]
    if rep.get("retries"):
        L += ["## Bench retries", "", "Runs repeated at another step cap after a timestep "
              "collapse; the last attempt's figures count.", "",
              "| source | corner | bench | attempts |", "|---|---|---|---|"]
        for r in rep["retries"]:
            L.append(f"| {r['source']} | {r['corner']} | {r['bench']} | " + _cell("; ".join(
                f"{a.get('override') or 'first run'}: "
                + (scrub(str(a['error']).split('ngspice reported: ')[-1], run_info.get('roots', ()))
                   if a.get('error') else 'ran through')
                for a in r["attempts"])) + " |")
        L.append("")
    for s in srcs:
        notes = (rep.get("notes") or {}).get(s) or {}
        if not notes:
            continue
        keys = sorted({k for n in notes.values() for k in _flat(n)})
        L += [f"## Reported beside the figures: {s}", "", "Values the benches report beside the "
              "figures (never judged).", "", "| corner | " + " | ".join(keys) + " |",
              "|---" * (1 + len(keys)) + "|"]
        for c in rep["corners"]:
            if c in notes:
                fl = _flat(notes[c])
                L.append(f"| {c} | " + " | ".join(_cell(fmt(fl[k]) if isinstance(fl.get(k), float)
                                                        else fl.get(k, "-")) for k in keys) + " |")
        L.append("")
    L += ["## Sign-off verdicts", "", "| step | verdict | report |", "|---|---|---|"]
    for g, v in rep["gates"].items():
        L.append(f"| {g.upper()} | {'pass' if v['ok'] else 'FAIL'} | {_cell(scrub(v['note'], run_info.get('roots', ())))} |")
    if not scope.get("gates", True):
        for g in check.BASE_GATES:
            L.append(f"| {g.upper()} | not run | {_cell(no_gate)} |")
    L.append("")
    if png or layout:
        L += ["## Layout", ""]
    if layout:
        L += layout_lines(layout)
    if png:
        L += [f"![{block} layout]({png})", ""]
    return "\n".join(L)


def layout_lines(lay):
    """The layout's size against R6, and the capacitor array's centroid table (oxstep.capgate's
    report), as markdown lines. lay: {size_um, r6_mm2, run, capgate (or None)}."""
    w, h = lay["size_um"]
    area = w * h * 1e-6
    out = [f"Bounding box {w:.2f} x {h:.2f} um = {area:.4f} mm2 (layout.json of "
           f"{lay['run']}); the specification's R6 bounds the whole subsystem's top-level "
           f"bounding box at {lay['r6_mm2']:g} mm2: this block alone is "
           f"{area / lay['r6_mm2'] * 100:.0f} % of it.", ""]
    cg = lay.get("capgate")
    if cg:
        g = cg.get("grid", {})
        out += [f"Capacitor array (oxstep.capgate, {'pass' if cg.get('pass') else 'FAIL'}): "
                f"{g.get('columns')} x {g.get('rows')} places at {g.get('pitch_x_nm')} x "
                f"{g.get('pitch_y_nm')} nm, {cg.get('counts', {}).get('dummy')} dummies; each "
                f"group's centroid against the array's centre in grid units of "
                f"{cg.get('grid_nm')} nm:", "",
                "| group | cells | dx | dy | tolerance x | tolerance y | verdict |",
                "|---|---|---|---|---|---|---|"]
        for name, c in (cg.get("centroids") or {}).items():
            out.append(f"| {name} | {c.get('n')} | {c.get('dx_units')} | {c.get('dy_units')} | "
                       f"{c.get('tol_x_units')} | {c.get('tol_y_units')} | "
                       f"{'pass' if c.get('ok') else 'FAIL'} |")
        out.append("")
    return out


def rtl_datasheet(block, bdir, broot, out_path=None):
    """An RTL block's datasheet: its testbench's checks and its d_cosim model, from the check of
    its reports (oxstep.check.run_rtl), with the files they judged."""
    rep = check.run_rtl(block, broot)
    import json
    lines = [f"# {block}: RTL datasheet", "",
             "Generated by `python3 -m oxstep datasheet` from build/{0}/rtl/rtl.json and "
             "build/{0}/cosim/cosim.json; do not edit.".format(block), ""]
    for name in ("rtl", "cosim"):
        f = broot / block / name / f"{name}.json"
        try:
            d = json.loads(f.read_text())
        except (OSError, ValueError):
            d = None
        g = rep["gates"].get(name, {"ok": False, "note": "not run"})
        lines.append(f"## {name}: {'pass' if g['ok'] else 'FAIL'} ({g['note']})")
        lines.append("")
        if isinstance(d, dict):
            for k, v in (d.get("rtl") or {}).items():
                lines.append(f"- RTL `{k}` sha256 {v}")
            for k, v in (d.get("testbench") or {}).items():
                lines.append(f"- testbench `{k}` sha256 {v}")
            for k, v in (d.get("checks") or {}).items():
                lines.append(f"- check `{k}`: {v}")
            if d.get("command"):
                lines.append(f"- built by `{d['command']}`")
            if d.get("so_sha256"):
                lines.append(f"- model sha256 {d['so_sha256']}")
        lines.append("")
    lines.append(f"Check: {'PASS' if rep['pass'] else 'FAIL'}")
    out = Path(out_path) if out_path else bdir / block / "datasheet.md"
    out.write_text(scrub("\n".join(lines) + "\n", (str(broot.parent), str(kit.REPO))))
    print(f"datasheet {block}: wrote {out}")
    return 0 if rep["pass"] else 1


def layout_facts(block, broot, info):
    """{size_um, r6_mm2, run, capgate} of build/<b>/layout/layout.json (None when there is
    none) and build/<b>/capgate/capgate.json (when the block has one)."""
    import json
    lj = Path(broot) / block / "layout" / "layout.json"
    if not lj.is_file():
        return None
    from . import specfile
    r6 = specfile.load_copy()["ids"]["R6"]["limit"]["value"]
    cg = Path(broot) / block / "capgate" / "capgate.json"
    return {"size_um": json.loads(lj.read_text())["size_um"], "r6_mm2": r6,
            "run": f"`python3 -m oxstep layout --block {block}`, read when this datasheet was "
                   f"written at {info['commit']}",
            "capgate": json.loads(cg.read_text()) if cg.is_file() else None}


def step(block, form="full", blocks_dir=None, build_dir=None, out_path=None, **_opts):
    bdir = Path(blocks_dir) if blocks_dir else kit.blocks_dir()
    broot = Path(build_dir) if build_dir else kit.build_root()
    try:
        if check.block_scope(block, bdir) == "rtl":
            return rtl_datasheet(block, bdir, broot, out_path)
    except check.CheckError as e:
        print(f"datasheet {block}: {e}")
        return 1
    try:
        ds = check.load_datasheet(bdir / block / "datasheet.yaml")
        needs_of(ds)
    except check.CheckError as e:
        print(f"datasheet {block}: {e}")
        return 1
    corners = [kit.corner_name(c) for c in kit.corners(form)]
    try:
        gate_names, uses = check.block_gates(block, bdir)
        # the figure check's own judgement and scope (a schematic-only block: no extracted
        # netlist, no gates)
        rep = check.run(block, form, blocks_dir=bdir, build_dir=broot)
    except check.CheckError as e:
        print(f"datasheet {block}: {e}")
        return 1
    scope = rep.get("scope", {})
    res, gates, _stray = check.collect(block, corners, rep["sources"], broot,
                                       gate_names if scope.get("gates", True) else (), uses)
    runs = {}
    for (s, _c), d in res.items():
        if isinstance(d, dict) and isinstance(d.get("run"), dict):
            r = d["run"]
            parts = [f"`{r['command']}`" if r.get("command") else
                     f"step {STEP_OF_SOURCE.get(s, '?')} (the flow's step for {s} results)"]
            for k in ("form", "commit", "date", "netlist", "benches"):
                if k in r:
                    v = ", ".join(map(str, r[k])) if isinstance(r[k], list) else r[k]
                    parts.append(f"{k} {v}")
            runs.setdefault(s, []).append(", ".join(parts))
    info = {"command": f"python3 -m oxstep datasheet --block {block} --form {form}",
            "commit": git_commit(), "roots": (broot, kit.REPO, bdir),
            "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")}
    png = f"{block}_layout.png" if (bdir / block / f"{block}_layout.png").is_file() else None
    text = render(block, ds, rep, info, runs, png, layout_facts(block, broot, info))
    out = Path(out_path) if out_path else bdir / block / "datasheet.md"
    out.write_text(text + "\n", encoding="utf-8")
    missing = [fid for fid, f in rep["figures"].items()
               if any(v is None for s in rep["sources"] for v in f["values"].get(s, {}).values())]
    print(f"datasheet {block}: wrote {out.name} ({form}, {len(corners)} corners); "
          f"figure check {'PASS' if rep['pass'] else 'FAIL'}"
          + (f"; not run: {', '.join(missing)}" if missing else "")
          + (f"; not run by scope: {scope['note']}" if scope.get("note") else ""))
    bad_gates = [g for g, v in gates.items() if isinstance(v, Exception)]
    return 1 if (missing or bad_gates or not rep["figures"]) else 0
