"""Made-up blocks for tests/test_check_scopes.py and tests/test_unmet_scopes.py, written into a
temporary folder (test inputs, not circuits): an analog block `tonegen` (a max limit, a min limit,
a reported figure and stretch rows; optionally `views: [schematic]`) with stand-ins for its netlists
and layout, its result files and gate reports tied to them by SHA-256, and an RTL block `stepper`
(kind: rtl) with its rtl.json, cosim.json and model library."""
import hashlib
import json
from pathlib import Path

import yaml

from oxstep import kit

CORNERS = [kit.corner_name(c) for c in kit.SHORT_CORNERS]
SOURCES = ("schematic", "extracted")

# figure: (datasheet entry, value at each short corner in CORNERS order)
FIGURES = {
    "thd_db": ({"unit": "dB", "max": -50, "crosscheck_tol": {"abs": 0.828}},
               [-61.0, -62.0, -63.0]),
    "sinad_db": ({"unit": "dB", "min": 48, "crosscheck_tol": {"abs": 0.828}},
                 [55.0, 56.0, 57.0]),
    "sfdr_db": ({"unit": "dB", "report": True, "crosscheck_tol": {"abs": 0.828}},
                [64.0, 65.0, 66.0]),
}
STRETCH = {"S1": {"figure": "thd_db", "max": -60}, "S2": {"figure": "sfdr_db", "min": 62}}

STAND_INS = {
    "gds": "made-up stand-in for the tonegen layout (test input)\n",
    "cdl": "* made-up stand-in for the tonegen LVS netlist (test input)\n",
    "schematic": "* made-up stand-in for the tonegen simulation netlist (test input)\n",
    "extracted": "* made-up stand-in for the tonegen extracted netlist (test input)\n",
}


def sha(text):
    return hashlib.sha256(text.encode() if isinstance(text, str) else text).hexdigest()


class Blocks:
    """A blocks folder and a build folder under root."""

    def __init__(self, root):
        self.root = Path(root)
        self.blocks = self.root / "blocks"
        self.build = self.root / "build"
        self.blocks.mkdir(parents=True, exist_ok=True)
        self.build.mkdir(parents=True, exist_ok=True)

    # ------------------------------------------------------------ the analog block

    def analog(self, name="tonegen", views=None, stretch=True):
        """block.yaml, datasheet.yaml, stand-in files, results at the short corners (both sources,
        or the schematic only for views [schematic]) and, for a full block, passing gate reports."""
        self.name = name
        bd = self.blocks / name
        bd.mkdir(parents=True, exist_ok=True)
        info = {"block": name, "subckt": name, "pins": ["outp", "outn", "vdd", "vss"]}
        if views is not None:
            info["views"] = views
        (bd / "block.yaml").write_text("# test input: a made-up block, not a circuit\n"
                                       + yaml.safe_dump(info, sort_keys=False))
        ds = {"block": name, "figures": {f: dict(e) for f, (e, _) in FIGURES.items()}}
        if stretch:
            ds["stretch"] = {k: dict(v) for k, v in STRETCH.items()}
        self.write_datasheet(ds)
        out = self.build / name
        files = {"gds": out / f"{name}.gds", "cdl": out / f"{name}.cdl",
                 "schematic": out / f"{name}.spice",
                 "extracted": out / "pex" / f"{name}_pex.spice"}
        self.files = files
        sources = ["schematic"] if views == ["schematic"] else list(SOURCES)
        for kind, p in files.items():
            if kind in ("schematic",) or views != ["schematic"]:
                p.parent.mkdir(parents=True, exist_ok=True)
                p.write_text(STAND_INS[kind])
        for s in sources:
            for i, c in enumerate(CORNERS):
                figs = {f: vals[i] for f, (_, vals) in FIGURES.items()}
                self.write_result(s, c, figs, dict(figs))
        if views != ["schematic"]:
            self.write_gates()
        return self

    def datasheet_path(self):
        return self.blocks / self.name / "datasheet.yaml"

    def write_datasheet(self, ds):
        self.datasheet_path().write_text("# test input: a made-up datasheet\n"
                                         + yaml.safe_dump(ds, sort_keys=False))

    def edit_datasheet(self, fn):
        ds = yaml.safe_load(self.datasheet_path().read_text())
        fn(ds)
        self.write_datasheet(ds)

    def result_path(self, source, corner):
        return self.build / self.name / "results" / source / f"{corner}.json"

    def write_result(self, source, corner, figures, crosscheck):
        p = self.result_path(source, corner)
        p.parent.mkdir(parents=True, exist_ok=True)
        net = self.files[source].read_text()
        p.write_text(json.dumps({"block": self.name, "source": source, "corner": corner,
                                 "figures": figures, "crosscheck": crosscheck,
                                 "run": {"netlist_sha256": sha(net), "uses": {}}}))

    def edit_result(self, source, corner, fn):
        p = self.result_path(source, corner)
        d = json.loads(p.read_text())
        fn(d)
        p.write_text(json.dumps(d))

    def set_value(self, source, corner, fid, value, cross="same"):
        """A figure's value at one corner; its cross-check value equal to it unless given."""
        def edit(d):
            if value is None:
                d["figures"].pop(fid, None)
            else:
                d["figures"][fid] = value
            if cross is not None:
                d["crosscheck"][fid] = value if cross == "same" else cross
        self.edit_result(source, corner, edit)

    def write_gates(self, drc=None):
        name, f = self.name, self.files
        gds = sha(f["gds"].read_text())
        reps = {"drc": {"errors_total": 0, "by_rule": {}, "block": name, "top": name,
                        "override": False, "gds_sha256": gds},
                "lvs": {"match": True, "port_order_ok": True, "block": name, "top": name,
                        "override": False, "gds_sha256": gds,
                        "netlist_sha256": sha(f["cdl"].read_text())},
                "pex": {"route": "magic C+R", "block": name, "gds_sha256": gds, "pass": True}}
        if drc:
            reps["drc"].update(drc)
        for g, d in reps.items():
            p = self.build / name / g / f"{g}.json"
            p.parent.mkdir(parents=True, exist_ok=True)
            p.write_text(json.dumps(d))

    # ------------------------------------------------------------ the RTL block

    def rtl(self, name="stepper"):
        """An RTL block: its block.yaml, RTL and testbench stand-ins, and the reports of a passing
        testbench run and model build of those files (rtl/rtl.json, cosim/cosim.json, <top>.so)."""
        self.name = name
        bd = self.blocks / name
        (bd / "tb").mkdir(parents=True, exist_ok=True)
        info = {"block": name, "kind": "rtl", "top": name, "rtl": [f"{name}.v"],
                "testbench": f"tb/{name}_tb.v", "pins": ["clk", "rst_n", "q"]}
        (bd / "block.yaml").write_text("# test input: a made-up RTL block\n"
                                       + yaml.safe_dump(info, sort_keys=False))
        (bd / f"{name}.v").write_text("// made-up stand-in for an RTL file (test input)\n")
        (bd / "tb" / f"{name}_tb.v").write_text("// made-up stand-in for a testbench (test input)\n")
        out = self.build / name
        out.mkdir(parents=True, exist_ok=True)
        (out / f"{name}.so").write_bytes(b"made-up stand-in for a d_cosim library (test input)\n")
        self.write_rtl_reports()
        return self

    def rtl_files(self):
        bd = self.blocks / self.name
        return ({str(bd / f"{self.name}.v"): kit.sha256(bd / f"{self.name}.v")},
                {str(bd / "tb" / f"{self.name}_tb.v"): kit.sha256(bd / "tb" / f"{self.name}_tb.v")})

    def write_rtl_reports(self):
        """rtl.json and cosim.json of the files as they are now, both passing."""
        rtl, tb = self.rtl_files()
        out = self.build / self.name
        so = out / f"{self.name}.so"
        self.write_report("rtl", {"block": self.name, "top": self.name, "rtl": rtl,
                                  "testbench": tb, "checks": {"steps": "pass"}, "n_checks": 1,
                                  "n_failed": 0, "passed": True})
        self.write_report("cosim", {"block": self.name, "top": self.name, "rtl": rtl,
                                    "so": str(so), "so_sha256": kit.sha256_or_none(so),
                                    "ports": {"inputs": ["clk", "rst_n"], "outputs": ["q"],
                                              "inouts": []},
                                    "march_native": False, "passed": True})

    def report_path(self, name):
        return self.build / self.name / name / f"{name}.json"

    def write_report(self, name, data):
        p = self.report_path(name)
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(data if isinstance(data, str) else json.dumps(data))

    def edit_report(self, name, fn):
        d = json.loads(self.report_path(name).read_text())
        fn(d)
        self.write_report(name, d)
