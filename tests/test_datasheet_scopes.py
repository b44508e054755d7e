"""oxstep/datasheet.py on a schematic-only block with reported figures, stretch rows and a figure
asked at the typical corner only: B3's own block.yaml and datasheet.yaml in a temporary blocks
folder, with made-up results at the three CI corners (tests/cases/biquad/synth.py through
blocks/biquad/figures.py; stand-ins for the netlists the results name). The datasheet is written,
says what was not run (no extracted netlist, no gates) and shows each kind of figure as it is; and
the made-up full-scope block of tests/scopecase.py keeps its extracted figures and gates."""
import hashlib
import json
import re
import shutil

import pytest

import scopecase
from cases.biquad import synth
from oxstep import datasheet, kit

CORNERS = [kit.corner_name(c) for c in kit.corners("short")]
TYPICAL = kit.corner_name(kit.TYPICAL)
THD = dict(zip(CORNERS, (-65.0, -59.99, -70.0)))     # S1 (max -60) missed at the second corner
STAND_INS = {"biquad/biquad.spice": b"* made-up stand-in for B3's simulation netlist (test input)\n",
             "ota/ota.spice": b"* made-up stand-in for B2's simulation netlist (test input)\n",
             "seq/seq.so": b"made-up stand-in for B4's d_cosim library (test input)\n"}


def sha(b):
    return hashlib.sha256(b).hexdigest()


@pytest.fixture(scope="module")
def corner_figures(tmp_path_factory):
    """{corner: (figures, crosscheck)} from figures.py on made-up runs (power-up: typical only)."""
    root = tmp_path_factory.mktemp("biquad_ds_runs")
    out = {}
    for c in CORNERS:
        runs = {"thd": synth.thd_run(root / c / "thd", harmonics=synth.harmonics_for_thd(THD[c])),
                "clocks": synth.clocks_run()}
        if c == TYPICAL:
            runs["powerup"] = synth.powerup_run(root / c / "powerup", drifts_mv={9: 0.25})
        out[c] = synth.figures_module().figures(synth.Sizing(), runs, kit.parse_corner(c))[:2]
    return out


class B3Case:
    def __init__(self, root, corner_figures):
        self.blocks, self.build = root / "blocks", root / "build"
        for b in ("biquad", "ota", "seq"):
            (self.blocks / b).mkdir(parents=True)
            shutil.copyfile(kit.REPO / "blocks" / b / "block.yaml", self.blocks / b / "block.yaml")
        # these cases judge a schematic-only datasheet: B3 as it was before its layout
        y = self.blocks / "biquad" / "block.yaml"
        y.write_text(re.sub(r"^views: .*$", "views: [schematic]", y.read_text(), flags=re.M))
        # B3's datasheet with its power-up figure judged in the short form too (its `forms:
        # [full]` dropped), so that these three-corner cases exercise the typical-only figure;
        # test_full_form_only_figure_is_not_judged_in_short keeps it
        import yaml
        ds = yaml.safe_load((synth.BIQUAD / "datasheet.yaml").read_text())
        if not getattr(self, "keep_forms", False):
            ds["figures"]["powerup_drift_mv"].pop("forms", None)
        (self.blocks / "biquad" / "datasheet.yaml").write_text(yaml.safe_dump(ds, sort_keys=False))
        for rel, data in STAND_INS.items():
            p = self.build / rel
            p.parent.mkdir(parents=True, exist_ok=True)
            p.write_bytes(data)
        for c, (f, x) in corner_figures.items():
            self.write_result(c, f, x)
        self.md = self.blocks / "biquad" / "datasheet.md"

    def result_path(self, corner, source="schematic"):
        return self.build / "biquad" / "results" / source / f"{corner}.json"

    def write_result(self, corner, figures, crosscheck, source="schematic"):
        """A result file as oxstep/bench.py writes it, tied to the stand-ins by SHA-256."""
        doc = {"block": "biquad", "source": source, "corner": corner, "figures": figures,
               "crosscheck": crosscheck,
               "run": {"command": "python3 -m oxstep sim --block biquad --form short --jobs 2",
                       "form": "short", "corner": corner, "source": source,
                       "benches": ["clocks", "powerup", "thd"],
                       "netlist_sha256": sha(STAND_INS["biquad/biquad.spice"]),
                       "uses": {"ota": {"netlist_sha256": sha(STAND_INS["ota/ota.spice"])},
                                "seq": {"netlist_sha256": sha(STAND_INS["seq/seq.so"])}}}}
        p = self.result_path(corner, source)
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(json.dumps(doc, indent=1, sort_keys=True) + "\n")

    def edit(self, corner, fn):
        p = self.result_path(corner)
        d = json.loads(p.read_text())
        fn(d)
        p.write_text(json.dumps(d))

    def step(self):
        rc = datasheet.step("biquad", "short", blocks_dir=self.blocks, build_dir=self.build)
        return rc, (self.md.read_text() if self.md.is_file() else None)


@pytest.fixture
def b3(tmp_path, monkeypatch, corner_figures):
    case = B3Case(tmp_path, corner_figures)
    monkeypatch.setenv("OXSTEP_BLOCKS", str(case.blocks))
    monkeypatch.setenv("OXSTEP_BUILD", str(case.build))
    return case


def _row(text, first):
    rows = [ln for ln in text.splitlines() if ln.startswith(f"| {first} |")]
    assert len(rows) == 1, (first, rows)
    return [c.strip() for c in rows[0].strip().strip("|").split("|")]


def _section(text, title):
    parts = text.split(f"\n## {title}\n")
    assert len(parts) == 2, title
    return parts[1].split("\n## ")[0]


def test_schematic_only_datasheet_says_what_was_not_run(b3, capsys):
    rc, text = b3.step()
    out = capsys.readouterr().out
    assert rc == 0, out
    assert "not run by scope: schematic only" in out
    run = _section(text, "Run")
    assert _row(run, "figure check")[1] == "PASS (not a sign-off: see scope)"
    assert _row(run, "scope")[1].startswith("schematic only (block.yaml views)")
    assert _row(run, "results, extracted")[1] == \
        "not run: no extracted netlist (block.yaml views: [schematic])"
    assert "python3 -m oxstep sim --block biquad --form short" in _row(run, "results, schematic")[1]
    assert _section(text, "Values per corner: extracted").strip() == \
        "not run: no extracted netlist (block.yaml views: [schematic])"
    gates = _section(text, "Sign-off verdicts")
    for g in ("DRC", "LVS", "PEX"):
        assert _row(gates, g)[1:] == ["not run", "no layout (block.yaml views: [schematic])"]
    figs = _section(text, "Figures")
    head = [ln for ln in figs.splitlines() if ln.startswith("| id |")][0]
    assert "worst, schematic" in head and "extracted" not in head
    for bad in ("FAIL", "NO LIMIT", "incomplete", "worst, extracted"):
        assert bad not in text, bad


def test_each_kind_of_figure_is_shown_as_it_is(b3, corner_figures):
    rc, text = b3.step()
    figs = _section(text, "Figures")
    # limits: the binding ones with their bounds, the block's budget ones too
    assert _row(figs, "thd_db")[2] == "<= -50 dB" and _row(figs, "thd_db")[-1] == "pass"
    assert _row(figs, "amplitude_v")[2] == "0.388 .. 0.412 V"
    assert _row(figs, "amplitude_v")[-1] == "pass"
    # reported figures: no limit, their range over the corners, verdict 'reported'
    sf = {c: corner_figures[c][0]["sfdr_db"] for c in CORNERS}
    lo, hi = min(sf, key=sf.get), max(sf, key=sf.get)
    for fid in ["sfdr_db", "image15_dbc", "image17_dbc"] + [f"h{k}_dbc" for k in range(2, 9)]:
        r = _row(figs, fid)
        assert r[2] == "reported (no limit)" and r[-1] == "reported", r
        assert r[-2].startswith("range "), r
    assert _row(figs, "sfdr_db")[-2] == \
        f"range {sf[lo]:.5g} at {lo} .. {sf[hi]:.5g} at {hi}"
    # the typical-only figure: judged at the typical corner, said to be asked there only
    r = _row(figs, "powerup_drift_mv")
    assert r[-1] == "pass" and r[-2] == f"high 0.25 at {TYPICAL} (typical corner only)"
    sch = _section(text, "Values per corner: schematic")
    names = _row(sch, "corner")[1:]
    col = names.index("powerup_drift_mv") + 1
    for c in CORNERS:
        cell = _row(sch, c)[col]
        assert cell.startswith("0.25 (x-check 0.25, agrees)") if c == TYPICAL \
            else cell == "typical corner only", (c, cell)
    assert "not run" not in sch


def test_stretch_rows_are_shown_and_gate_nothing(b3, corner_figures):
    rc, text = b3.step()
    st = _section(text, "Stretch rows")
    assert "gating nothing" in st
    r = _row(st, "S1")
    assert r[1:3] == ["thd_db", "<= -60 dB"]
    assert re.fullmatch(rf"-59\.99\d* at schematic:{re.escape(CORNERS[1])}", r[3]), r
    assert r[4] == "MISSED at 1 of 3"
    r = _row(st, "S2")
    assert r[1:3] == ["sfdr_db", ">= 62 dB"]
    low = min(corner_figures[c][0]["sfdr_db"] for c in CORNERS)
    n_low = sum(corner_figures[c][0]["sfdr_db"] < 62 for c in CORNERS)
    assert r[4] == ("met" if low >= 62 else f"MISSED at {n_low} of 3")
    assert _row(_section(text, "Run"), "figure check")[1].startswith("PASS")
    assert rc == 0


def test_miss_at_one_corner_is_shown(b3):
    b3.edit(CORNERS[2], lambda d: (d["figures"].update(thd_db=-49.99),
                                   d["crosscheck"].update(thd_db=-49.99)))
    rc, text = b3.step()
    assert rc == 0                    # every figure measured; the miss is the check's gate
    assert _row(_section(text, "Figures"), "thd_db")[-1] == "MISS"
    assert "-49.99 **MISS**" in _section(text, "Values per corner: schematic")
    assert _row(_section(text, "Run"), "figure check")[1] == "FAIL (not a sign-off: see scope)"


@pytest.mark.parametrize("corner", CORNERS)
def test_missing_result_in_scope_is_not_run(b3, corner):
    b3.result_path(corner).unlink()
    rc, text = b3.step()
    assert rc == 1
    cells = _row(_section(text, "Values per corner: schematic"), corner)[1:]
    names = _row(_section(text, "Values per corner: schematic"), "corner")[1:]
    for n, cell in zip(names, cells):
        want = "typical corner only" if (n == "powerup_drift_mv" and corner != TYPICAL) else "not run"
        assert cell == want, (n, cell)
    assert _row(_section(text, "Run"), "figure check")[1].startswith("FAIL")


def test_missing_typical_only_figure_is_not_run(b3):
    b3.edit(TYPICAL, lambda d: (d["figures"].pop("powerup_drift_mv"),
                                d["crosscheck"].pop("powerup_drift_mv")))
    rc, text = b3.step()
    assert rc == 1
    r = _row(_section(text, "Figures"), "powerup_drift_mv")
    assert r[-2] == "not run" and r[-1].startswith("incomplete")


def test_stray_extracted_result_is_ignored_in_the_schematic_scope(b3, corner_figures):
    f, x = corner_figures[TYPICAL]
    b3.write_result(TYPICAL, f, x, source="extracted")
    rc, text = b3.step()
    assert rc == 0
    assert _row(_section(text, "Run"), "results, extracted")[1].startswith("not run: no extracted")


def test_full_scope_block_keeps_extracted_and_gates(tmp_path, monkeypatch):
    """tests/scopecase.py's made-up full block (a reported figure, stretch rows): both sources and
    the gates are shown and judged as before."""
    b = scopecase.Blocks(tmp_path)
    monkeypatch.setenv("OXSTEP_BLOCKS", str(b.blocks))
    monkeypatch.setenv("OXSTEP_BUILD", str(b.build))
    b.analog()
    rc = datasheet.step("tonegen", "short", blocks_dir=b.blocks, build_dir=b.build)
    text = (b.blocks / "tonegen" / "datasheet.md").read_text()
    assert rc == 0
    assert "| scope |" not in text and "not run" not in text
    assert _row(_section(text, "Run"), "figure check")[1] == "PASS"
    figs = _section(text, "Figures")
    rng = f"range 64 at {CORNERS[0]} .. 66 at {CORNERS[2]}"
    assert _row(figs, "sfdr_db")[-3:] == [rng, rng, "reported"]
    for g in ("DRC", "LVS", "PEX"):
        assert _row(_section(text, "Sign-off verdicts"), g)[1] == "pass"
    assert _row(_section(text, "Stretch rows"), "S1")[-1] == "met"
    assert _section(text, "Values per corner: extracted").count("agrees") == 9


def test_full_form_only_figure_is_not_judged_in_short(tmp_path):
    from oxstep import check
    """B3's power-up figure (forms: [full]) in a short-form check: not judged, said so."""
    import yaml
    src = yaml.safe_load((synth.BIQUAD / "datasheet.yaml").read_text())
    assert src["figures"]["powerup_drift_mv"].get("forms") == ["full"]
    corners = [kit.corner_name(c) for c in kit.corners("short")]
    rep = check.evaluate("biquad", src, {}, {}, corners, ["schematic"], "short", figures_only=True)
    f = rep["figures"]["powerup_drift_mv"]
    # not judged is never a pass: listed in the report and its headline
    assert f.get("not_judged") == "full form only" and f["corners"] == [] and f["pass"] is False
    assert rep["not_judged"] == {"powerup_drift_mv": "full form only"}
    assert rep["complete"] is False
    assert "powerup_drift_mv [<= 1 mV] NOT JUDGED (full form only)" in check.render(rep)
    assert rep["figures"]["thd_db"]["pass"] is False        # no results: the others fail
