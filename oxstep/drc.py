"""DRC with the kit's full KLayout deck (main and extra "maximal" rules; density left out for a block).

    python3 $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=<gds> --topcell=<top>
        --run_dir=<dir> --no_density --mp=1 --density_thr=1

(--mp=1: one deck at a time; --density_thr=1: the decks' KLayout thread count, one thread.)
Nothing else is switched off. The verdict comes from the merged report <gds stem>_<top>_full.lyrdb,
read strictly: a missing, truncated or unparsable report, an item whose rule is not a declared
category, a report that lacks the extra deck's rules, a deck log that does not end with its
completion line, or a runner exit code that disagrees with the report all fail the step.

step(block, **opts): DRC of build/<block>/<block>.gds (another GDS with opts 'gds' or 'lvs_gds',
as `make drc BLOCK=ota LVS_GDS=<file>` passes it), top cell <block>; writes
build/<block>/drc/drc.json and returns 0 only for zero violations.
"""
import json
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from pathlib import Path

from . import kit

OPTIONS = ["--no_density", "--mp=1", "--density_thr=1"]
# Rules that only the main deck reports; their categories prove that its report was merged.
MAIN_DECK_MARKERS = ["Act.a", "Gat.a", "Cnt.a", "M1.a", "M1.b", "M2.b", "V1.a"]
MAIN_LOG_DONE = re.compile(r"KLayout DRC run for tables 'main' completed")
EXTRA_LOG_DONE = re.compile(r"KLayout DRC run for maximum ruleSet completed")


class DrcError(RuntimeError):
    """The DRC could not give a trustworthy count."""


def drc_dir():
    return kit.klayout_tech() / "tech" / "drc"


def extra_deck_rules():
    """Rule names the extra (maximal) deck writes: all must be categories of the merged report."""
    deck = drc_dir() / "rule_decks" / "sg13g2_maximal.drc"
    if not deck.is_file():
        raise kit.KitError(f"missing {deck}")
    names = set(re.findall(r'\.output\("([^"]+)"', deck.read_text()))
    if not names:
        raise DrcError(f"no rule names found in {deck.name}")
    return names


def run_deck(gds, top, run_dir):
    """Run the kit's runner once. Returns (exit code, runner output text, seconds)."""
    gds = Path(gds).resolve()
    run_dir = Path(run_dir).resolve()
    kit.fresh_dir(run_dir)
    kit.need_tool("klayout")
    script = drc_dir() / "run_drc.py"
    if not script.is_file():
        raise kit.KitError(f"missing {script}")
    if not gds.is_file():
        raise DrcError(f"no layout {gds}")
    cmd = [sys.executable, str(script), f"--path={gds}", f"--topcell={top}",
           f"--run_dir={run_dir}"] + OPTIONS
    t0 = time.monotonic()
    r = subprocess.run(cmd, cwd=str(run_dir), env=kit.tool_env(run_dir),
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    dt = time.monotonic() - t0
    (run_dir / "run_drc.out").write_text(r.stdout)
    return r.returncode, r.stdout, dt


def report_path(gds, top, run_dir):
    return Path(run_dir) / f"{Path(gds).stem}_{top}_full.lyrdb"


_QUOTED = re.compile(r"^'((?:[^'\\]|\\.)*)'$")
_PLAIN = re.compile(r"^[A-Za-z0-9_.\-]+$")


def parse_report(path):
    """Count a .lyrdb's items by rule. Returns (by_rule, categories). Raises DrcError on anything
    that is not a complete, well-formed report."""
    path = Path(path)
    if not path.is_file():
        raise DrcError(f"no DRC report {path.name}")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as e:
        raise DrcError(f"DRC report {path.name} does not parse: {e}") from None
    if root.tag != "report-database":
        raise DrcError(f"{path.name}: root element {root.tag!r} is not report-database")
    cats_el = root.find("categories")
    items_el = root.find("items")
    if cats_el is None or items_el is None:
        raise DrcError(f"{path.name}: no categories or no items section")
    categories = set()
    for c in cats_el.findall("category"):
        name = (c.findtext("name") or "").strip()
        if not name:
            raise DrcError(f"{path.name}: a category without a name")
        categories.add(name)
    if not categories:
        raise DrcError(f"{path.name}: no rule categories at all")
    by_rule = {}
    for i, it in enumerate(items_el):
        if it.tag != "item":
            raise DrcError(f"{path.name}: unexpected element {it.tag!r} in items")
        raw = it.findtext("category")
        if raw is None:
            raise DrcError(f"{path.name}: item {i} has no category")
        raw = raw.strip()
        m = _QUOTED.match(raw)
        if m:
            name = re.sub(r"\\(.)", r"\1", m.group(1))
        elif _PLAIN.match(raw):
            name = raw
        else:
            raise DrcError(f"{path.name}: item {i} has an unparsable category {raw!r}")
        if name not in categories:
            raise DrcError(f"{path.name}: item {i} names rule {name!r}, which is not a category")
        vals = it.find("values")
        if vals is None or not [v for v in vals if (v.text or "").strip()]:
            raise DrcError(f"{path.name}: item {i} ({name}) has no marker values")
        by_rule[name] = by_rule.get(name, 0) + 1
    return by_rule, categories


def evaluate(rc, runner_out, gds, top, run_dir):
    """Verdict from a finished run. Returns the result dict; raises DrcError if untrustworthy."""
    run_dir = Path(run_dir)
    if rc not in (0, 1):
        raise DrcError(f"run_drc.py exited {rc} (0 clean, 1 violations; anything else is a crash)")
    for pat in (r"generated an exception", r"Error parsing", r"Traceback"):
        if re.search(pat, runner_out):
            raise DrcError(f"runner output contains {pat!r}")
    stem = Path(gds).stem
    logs = {"main": (run_dir / f"{stem}_{top}_main.log", MAIN_LOG_DONE),
            "sg13g2_maximal": (run_dir / f"{stem}_{top}_sg13g2_maximal.log", EXTRA_LOG_DONE)}
    for deck, (log, done) in logs.items():
        if not log.is_file():
            raise DrcError(f"no log of the {deck} deck ({log.name})")
        if not done.search(log.read_text(errors="replace")):
            raise DrcError(f"the {deck} deck's log has no completion line")
    rep = report_path(gds, top, run_dir)
    by_rule, cats = parse_report(rep)
    missing = sorted(extra_deck_rules() - cats)
    if missing:
        raise DrcError(f"report lacks {len(missing)} rules of the extra deck (e.g. {missing[:3]})")
    missing = [m for m in MAIN_DECK_MARKERS if m not in cats]
    if missing:
        raise DrcError(f"report lacks main-deck rules {missing}")
    total = sum(by_rule.values())
    if (rc == 0) != (total == 0):
        raise DrcError(f"runner exit {rc} disagrees with the report's {total} violations")
    return {"errors_total": total, "by_rule": dict(sorted(by_rule.items())),
            "report_file": rep.name}


def run(gds, top, run_dir):
    """Run and judge. Returns the result dict (with 'passed' and 'reason'); never raises for a
    failed or broken run: the failure is in the dict."""
    res = {"gds": str(gds), "top": top, "deck": "ihp-sg13g2 klayout run_drc.py: main + sg13g2_maximal",
           "options": OPTIONS, "errors_total": None, "by_rule": {}, "report_file": None,
           "runtime_s": None, "passed": False, "reason": ""}
    try:
        rc, out, dt = run_deck(gds, top, run_dir)
        res["runtime_s"] = round(dt, 1)
        res.update(evaluate(rc, out, gds, top, run_dir))
    except (DrcError, kit.KitError, OSError) as e:
        res["reason"] = str(e)
        return res
    res["passed"] = res["errors_total"] == 0
    res["reason"] = "clean" if res["passed"] else f"{res['errors_total']} violations"
    return res


def step(block, lvs_gds=None, **opts):
    out = kit.block_build(block)
    gds = Path(opts.get("gds") or lvs_gds or out / f"{block}.gds")
    run_dir = out / "drc"
    res = run(gds, block, run_dir / "run")
    run_dir.mkdir(parents=True, exist_ok=True)
    res_file = run_dir / "drc.json"
    res_file.write_text(json.dumps(res, indent=1) + "\n")
    if res["passed"]:
        print(f"DRC {block}: clean ({res['runtime_s']} s)")
        return 0
    print(f"DRC {block}: FAIL: {res['reason']}", file=sys.stderr)
    for rule, n in res["by_rule"].items():
        print(f"  {rule}: {n}", file=sys.stderr)
    return 1
