"""DRC with the kit's full KLayout deck: main, extra ("maximal") and antenna rules.

    python3 $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=<gds> --topcell=<top>
        --run_dir=<dir> --no_density --mp=1 --density_thr=1 --antenna

(--mp=1: one deck at a time; --density_thr=1: the decks' KLayout thread count, one thread.)
What runs: the main deck with all its tables (FEOL, BEOL, forbidden layers, off-grid, angle, pin and
recommended rules; not the reduced precheck set), the extra deck, and the antenna deck (its table
7.1, Ant.a to Ant.i), which run_drc.py runs only with --antenna. What is off: the density deck
(--no_density), because the specification's L4 (section 3) leaves density and fill to a finished
tile, and a block is not one. Nothing else is switched off.

The verdict comes from the merged report <gds stem>_<top>_full.lyrdb, read strictly: a missing,
truncated or unparsable report, an item whose rule is not a declared category, a report that lacks
the extra deck's or the antenna deck's rules, a deck log that does not show its end (main and extra:
their completion line; antenna, whose deck prints none: the log line of its last rule and the
runner's "Completed running Antenna checks."), or a runner exit code that disagrees with the report
all fail the step. The report also places each marker in the top cell (drc.json 'markers').

step(block, lvs_gds=None): DRC of build/<block>/<block>.gds, top cell <block>; writes
build/<block>/drc/drc.json (naming the block, the top cell and the GDS with its SHA-256) and returns
0 only for zero violations. Another GDS (`make drc BLOCK=<b> LVS_GDS=<file>`) is judged into
build/<block>/override/drc/drc.json and leaves the block's own verdict as it was.
"""
import json
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from pathlib import Path

from . import kit

OPTIONS = ["--no_density", "--mp=1", "--density_thr=1", "--antenna"]
# Rules that only the main deck reports; their categories prove that its report was merged.
MAIN_DECK_MARKERS = ["Act.a", "Gat.a", "Cnt.a", "M1.a", "M1.b", "M2.b", "V1.a"]
# deck -> the line its log must hold. The antenna deck logs no completion line: its last rule's line
# shows that it got there, and ANTENNA_RUN_DONE (runner, after KLayout exited 0) that it finished.
DECK_LOG_DONE = {
    "main": re.compile(r"KLayout DRC run for tables 'main' completed"),
    "sg13g2_maximal": re.compile(r"KLayout DRC run for maximum ruleSet completed"),
    "antenna": re.compile(r"Executing rule Ant\.i$", re.M),
}
ANTENNA_RUN_DONE = re.compile(r"Completed running Antenna checks\.")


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


def antenna_deck_rules():
    """Rule names the antenna deck writes: `.output('Ant.a', ...)`, and
    `.output("Ant.b_#{met_name}", ...)` expanded over the deck's `met_name: '...'` values.
    All must be categories of the merged report."""
    deck = drc_dir() / "rule_decks" / "antenna.drc"
    if not deck.is_file():
        raise kit.KitError(f"missing {deck}")
    text = deck.read_text()
    names = set()
    for _, name in re.findall(r"""\.output\((['"])(.*?)\1""", text):
        m = re.fullmatch(r"([^#]*)#\{(\w+)\}([^#]*)", name)
        if m:
            values = re.findall(rf"\b{m.group(2)}:\s*'([^']+)'", text)
            if not values:
                raise DrcError(f"{deck.name}: no values for {m.group(2)} in rule name {name!r}")
            names.update(m.group(1) + v + m.group(3) for v in values)
        elif "#" in name:
            raise DrcError(f"{deck.name}: unparsed rule name {name!r}")
        else:
            names.add(name)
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


MARKERS_PER_RULE = 50
_XY = re.compile(r"(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?),(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)")


def markers(path, top):
    """{rule: [[x1, y1, x2, y2], ...]}: each item's marker as a box in the top cell's coordinates
    (um), at most MARKERS_PER_RULE per rule. A marker found in a subcell is placed through the
    report's own cell references, once per placement. DrcError when a marker's cell cannot be
    placed in the top cell or its values hold no coordinates."""
    import klayout.db as kdb
    root = ET.parse(path).getroot()
    refs = {}
    for c in root.find("cells").findall("cell"):
        name = (c.findtext("name") or "").strip()
        lst = []
        rel = c.find("references")
        for r in (rel.findall("ref") if rel is not None else []):
            lst.append(((r.findtext("parent") or "").strip(), kdb.DCplxTrans.from_s(r.findtext("trans") or "")))
        refs[name] = lst

    def to_top(cell, depth=0):
        if cell == top:
            return [kdb.DCplxTrans()]
        if depth > 20 or not refs.get(cell):
            raise DrcError(f"{Path(path).name}: cell {cell!r} of a marker is not placed in {top}")
        return [pt * t for parent, t in refs[cell] for pt in to_top(parent, depth + 1)]

    out = {}
    for it in root.find("items"):
        raw = (it.findtext("category") or "").strip()
        m = _QUOTED.match(raw)
        rule = re.sub(r"\\(.)", r"\1", m.group(1)) if m else raw
        pts = [kdb.DPoint(float(x), float(y)) for v in it.find("values") for x, y in _XY.findall(v.text or "")]
        if not pts:
            raise DrcError(f"{Path(path).name}: a {rule} marker holds no coordinates")
        box = kdb.DBox()
        for q in pts:
            box += q
        for t in to_top((it.findtext("cell") or "").strip() or top):
            b = box.transformed(t)
            lst = out.setdefault(rule, [])
            if len(lst) < MARKERS_PER_RULE:
                lst.append([round(b.left, 4), round(b.bottom, 4), round(b.right, 4), round(b.top, 4)])
    return out


def evaluate(rc, runner_out, gds, top, run_dir):
    """Verdict from a finished run. Returns the result dict; raises DrcError if untrustworthy."""
    run_dir = Path(run_dir)
    if rc not in (0, 1):
        raise DrcError(f"run_drc.py exited {rc} (0 clean, 1 violations; anything else is a crash)")
    for pat in (r"generated an exception", r"Error parsing", r"Traceback"):
        if re.search(pat, runner_out):
            raise DrcError(f"runner output contains {pat!r}")
    stem = Path(gds).stem
    for deck, done in DECK_LOG_DONE.items():
        log = run_dir / f"{stem}_{top}_{deck}.log"
        if not log.is_file():
            raise DrcError(f"no log of the {deck} deck ({log.name})")
        if not done.search(log.read_text(errors="replace")):
            raise DrcError(f"the {deck} deck's log has no completion line")
    if not ANTENNA_RUN_DONE.search(runner_out):
        raise DrcError("runner output has no completion line of the antenna deck")
    rep = report_path(gds, top, run_dir)
    by_rule, cats = parse_report(rep)
    missing = sorted(extra_deck_rules() - cats)
    if missing:
        raise DrcError(f"report lacks {len(missing)} rules of the extra deck (e.g. {missing[:3]})")
    missing = sorted(antenna_deck_rules() - cats)
    if missing:
        raise DrcError(f"report lacks {len(missing)} rules of the antenna deck "
                       f"(e.g. {missing[:3]})")
    missing = [m for m in MAIN_DECK_MARKERS if m not in cats]
    if missing:
        raise DrcError(f"report lacks main-deck rules {missing}")
    total = sum(by_rule.values())
    if (rc == 0) != (total == 0):
        raise DrcError(f"runner exit {rc} disagrees with the report's {total} violations")
    return {"errors_total": total, "by_rule": dict(sorted(by_rule.items())),
            "markers": markers(rep, top), "report_file": rep.name}


def run(gds, top, run_dir):
    """Run and judge. Returns the result dict (with 'passed' and 'reason'); never raises for a
    failed or broken run: the failure is in the dict."""
    res = {"gds": str(gds), "top": top,
           "deck": "ihp-sg13g2 klayout run_drc.py: main + sg13g2_maximal + antenna",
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
    """DRC of build/<block>/<block>.gds (report build/<block>/drc/drc.json), or of another GDS
    (lvs_gds; report build/<block>/override/drc/drc.json, the block's own verdict untouched)."""
    out = kit.block_build(block)
    override = bool(lvs_gds)
    gds = Path(lvs_gds or out / f"{block}.gds")
    run_dir = out / "override" / "drc" if override else out / "drc"
    res = run(gds, block, run_dir / "run")
    res.update({"block": block, "top": block, "override": override,
                "gds_sha256": kit.sha256_or_none(gds)})
    run_dir.mkdir(parents=True, exist_ok=True)
    res_file = run_dir / "drc.json"
    res_file.write_text(json.dumps(res, indent=1) + "\n")
    where = f" (other GDS; verdict in {res_file}, the block's own verdict untouched)" if override else ""
    if res["passed"]:
        print(f"DRC {block}: clean ({res['runtime_s']} s){where}")
        return 0
    print(f"DRC {block}: FAIL: {res['reason']}{where}", file=sys.stderr)
    for rule, n in res["by_rule"].items():
        print(f"  {rule}: {n}", file=sys.stderr)
    return 1
