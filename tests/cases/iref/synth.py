"""Made-up inputs for the tests/test_iref_*.py tests of B1's gates (test inputs, not a circuit and
not a simulation): result files for the figure check at the CI corners, stand-ins for the block's
own files whose SHA-256 the reports and results name, gate reports, and ngspice wrdata files.

Baseline values: each R3 figure is the R3 cross-check's value (sizing.predicted_current_ua at the
corner) times 1.002, each other figure a value well inside its limit, each cross-check value
within its tolerance; every figure of blocks/iref/datasheet.yaml has one at every corner."""
import json
from pathlib import Path

import numpy as np

from oxstep import check, kit

BLOCK = "iref"
CORNERS = [kit.corner_name(c) for c in kit.SHORT_CORNERS]
DATASHEET = kit.REPO / "blocks" / BLOCK / "datasheet.yaml"

STANDINS = {
    "iref.gds": b"made-up stand-in for B1's GDS (test input)\n",
    "iref.cdl": b"* made-up stand-in for B1's LVS netlist (test input)\n"
                b".subckt iref iout1 iout2 vdd vss\n.ends\n",
    "iref.spice": b"* made-up stand-in for B1's simulation netlist (test input)\n"
                  b".subckt iref iout1 iout2 vdd vss\n.ends\n",
    "pex/iref_pex.spice": b"* made-up stand-in for B1's extracted netlist (test input)\n"
                          b".subckt iref iout1 iout2 vdd vss\n.ends\n",
}

# gate reports that pass (for check.evaluate, which judges their content only)
GOOD_GATES = {
    "drc": {"errors_total": 0, "by_rule": {}},
    "lvs": {"match": True, "port_order_ok": True},
    "pex": {"route": "magic C+R (made-up test report)"},
    "guardring": {"items": {k: {"ok": True, "note": "made-up"} for k in check.GUARDRING_ITEMS},
                  "vss_net": "vss", "pass": True},
}


def sizing():
    return kit.load_block_module(BLOCK, "sizing")


def datasheet():
    return check.load_datasheet(DATASHEET)


def r3_figures(ds):
    return [f for f, e in ds["figures"].items() if e.get("spec_id") == "R3"]


def baseline(ds, sz):
    """{corner: (figures, crosscheck)}: every datasheet figure inside its limit and agreeing with
    its cross-check at each CI corner."""
    out = {}
    for c in CORNERS:
        mos, _cap, res = kit.parse_corner(c)
        x3 = sz.predicted_current_ua(mos, res)
        fig, cross = {}, {}
        for fid, e in ds["figures"].items():
            if e.get("spec_id") == "R3":
                v, x = x3 * 1.002, x3
            elif fid == "zero_state_ua":
                v = x = x3 * 1.002
            elif fid.startswith("startup_us_ramp"):
                v = e["max"] - 15.0
                x = v * 1.03
            elif fid == "supply_current_ua":
                v, x = 0.75 * e["max"], 0.75 * e["max"] * 1.005
            elif fid == "compliance_margin_mv":
                v, x = e["min"] + 200.0, e["min"] + 205.0
            elif fid == "supply_sensitivity_pct_per_v":
                v, x = 0.4 * e["max"], 0.4 * e["max"] * 1.01
            else:
                raise AssertionError(f"no baseline for figure {fid} (a new figure of the datasheet)")
            fig[fid], cross[fid] = float(v), float(x)
        out[c] = (fig, cross)
    return out


def result_doc(source, corner, figs, cross, netlist_sha=None):
    d = {"block": BLOCK, "source": source, "corner": corner, "figures": dict(figs),
         "crosscheck": dict(cross)}
    if netlist_sha is not None:
        d["run"] = {"command": "made-up test result", "netlist_sha256": netlist_sha, "uses": {}}
    return d


def results(base, sources=check.SOURCES):
    """{(source, corner): result data} for check.evaluate."""
    return {(s, c): result_doc(s, c, *base[c]) for s in sources for c in CORNERS}


def evaluate(ds, res, gates=None):
    return check.evaluate(BLOCK, ds, res, gates if gates is not None else GOOD_GATES, CORNERS,
                          check.SOURCES, form="short")


class Tree:
    """build/iref under root for check.run and check.step: stand-ins, gate reports naming their
    SHA-256, and one result file per source and CI corner; the block folder is the real one."""

    def __init__(self, root, base):
        self.build = Path(root) / "build"
        self.bdir = self.build / BLOCK
        for rel, data in STANDINS.items():
            p = self.bdir / rel
            p.parent.mkdir(parents=True, exist_ok=True)
            p.write_bytes(data)
        sha = {k: kit.sha256(self.bdir / k) for k in STANDINS}
        ident = {"block": BLOCK, "override": False, "gds_sha256": sha["iref.gds"]}
        reports = {"drc": {**ident, "top": BLOCK, **GOOD_GATES["drc"]},
                   "lvs": {**ident, "netlist_sha256": sha["iref.cdl"], **GOOD_GATES["lvs"]},
                   "pex": {**ident, **GOOD_GATES["pex"]},
                   "guardring": {**ident, "top": BLOCK, **GOOD_GATES["guardring"]}}
        for name, d in reports.items():
            p = self.bdir / check.GATE_FILES[name]
            p.parent.mkdir(parents=True, exist_ok=True)
            p.write_text(json.dumps(d))
        own = {"schematic": sha["iref.spice"], "extracted": sha["pex/iref_pex.spice"]}
        for s in check.SOURCES:
            for c in CORNERS:
                p = self.result_path(s, c)
                p.parent.mkdir(parents=True, exist_ok=True)
                p.write_text(json.dumps(result_doc(s, c, *base[c], netlist_sha=own[s])))

    def result_path(self, source, corner):
        return self.bdir / "results" / source / f"{corner}.json"

    def edit(self, source, corner, fn):
        p = self.result_path(source, corner)
        d = json.loads(p.read_text())
        fn(d)
        p.write_text(json.dumps(d))

    def run(self):
        return check.run(BLOCK, "short", blocks_dir=kit.REPO / "blocks", build_dir=self.build)

    def step(self):
        return check.step(BLOCK, "short", blocks_dir=kit.REPO / "blocks", build_dir=self.build,
                          quiet=True)


def write_wrdata(path, x, columns):
    """An ngspice wrdata file as written with wr_singlescale and wr_vecnames: a header of the
    vector names, then one row per point (x first). columns: [(name, array)]."""
    rows = np.column_stack([np.asarray(x, dtype=float)] + [np.asarray(a, dtype=float) for _, a in columns])
    lines = [" ".join(["time"] + [n for n, _ in columns])]
    lines += [" ".join(f"{v:.12e}" for v in r) for r in rows]
    Path(path).write_text("\n".join(lines) + "\n")
    return path
