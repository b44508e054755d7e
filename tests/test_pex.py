"""Extraction step (oxstep.pex) on small layouts drawn here with the kit's SG13_dev PCells, its gates
on removed, garbled and short inputs, and cross-checks of the extracted R and C against closed-form
values computed in the test from the kit's Magic tech numbers and the cmim model's area capacitance.
An R+C run that crashes, is refused or does not solve fails the gate (L6 asks for R and C).
rppd (tests/cases/pex/rppd_layout.py): the extraction passes; each extracted rppd holds the PCell's
w, l, b and ps within one 5 nm grid step (the bent one rewritten from Magic's centre-line length);
its resistance at res_typ (ngspice) is the schematic's within 0.5 %, the schematic's the model
formula's within 0.1 %; rppd lines of another form, or one grid step past the drawn sizes, fail."""
import json
import os
import re
import stat
import sys
from pathlib import Path

import numpy as np
import pytest

from oxstep import kit, pex, spice

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases" / "pex"))
import layouts  # noqa: E402

EXTRACT_TECH = ("libs.tech", "magic", "ihp-sg13g2-extract.tech")


@pytest.fixture(scope="module")
def tiny(tmp_path_factory):
    """The tiny layout extracted once: (report, run folder)."""
    d = tmp_path_factory.mktemp("pex_tiny")
    gds = layouts.draw_tiny(d / "tiny.gds")
    rep = pex.extract(gds, layouts.TINY_TOP, layouts.TINY_PINS, d / "pex")
    return rep, d / "pex"


# ---------------------------------------------------------------- the tiny layout passes

def test_tiny_extraction_passes_with_devices_caps_and_resistors(tiny):
    rep, run = tiny
    assert rep["pass"] is True
    assert rep["route"] == pex.ROUTE_RC, rep["route_reason"]
    assert rep["devices_by_type"] == {"cap_cmim": 1, "sg13_lv_nmos": 2}
    assert rep["layout_devices"]["nmos"] == 2 and rep["layout_devices"]["cmim"] == 1
    assert rep["parasitic_cap_count"] > 0 and rep["parasitic_cap_total_fF"] > 0
    assert rep["res_count"] > 0
    assert rep["ports"] == layouts.TINY_PINS
    assert rep["magic_ports"] != layouts.TINY_PINS  # the wrapper reorders
    assert rep["wrapper"] is True
    assert set(rep["op_check"]["values"]) == {f"v_{p}" for p in layouts.TINY_PINS}


def test_tiny_netlist_is_a_dropin_with_declared_port_order(tiny):
    rep, run = tiny
    text = (run / rep["netlist"]).read_text()
    assert pex.parse_netlist_any(text, "tiny") == layouts.TINY_PINS
    # kit device subcircuits with w and l as the models take them
    lines = pex.logical_lines(text)
    mos = [l for l in lines if l.split()[0].upper().startswith("X") and "sg13_lv_nmos" in l.split()]
    assert len(mos) == 2
    assert all(re.search(r"\bw=1u\b", l) and re.search(r"\bl=0.5u\b", l) for l in mos)
    cap = [l for l in lines if "cap_cmim" in l.split()]
    assert len(cap) == 1 and re.search(r"\bw=10u\b", cap[0]) and re.search(r"\bl=10u\b", cap[0])


def test_c_run_and_rc_run_agree_on_total_capacitance(tiny):
    rep, _ = tiny
    c, rc = rep["c_run"]["cap_total_fF"], rep["rc_run"]["cap_total_fF"]
    assert abs(rc - c) <= 0.02 * c
    # the rnode capacitance zeroed is extresist's second copy of the coupling, not nothing
    # (test_rc_with_magic_doubled_coupling_fails_the_gate keeps it and sees the RC result refused)
    assert rep["rc_rnode_cap_zeroed_fF"] > 0


def _measure_cmim(run, rep, cap_corner):
    """C seen at pin top with every other pin at AC ground, from the extracted netlist."""
    pins = layouts.TINY_PINS
    lines = [f"* cmim capacitance of the extracted tiny layout, {cap_corner}",
             ".lib cornerMOSlv.lib mos_tt", f".lib cornerCAP.lib {cap_corner}",
             f".include {rep['netlist']}", f"Xdut {' '.join(pins)} tiny"]
    for p in pins:
        lines.append(f"V_{p} {p} 0 dc 0" + (" ac 1" if p == "top" else ""))
    lines += [".control", "set num_threads=1", "ac lin 1 1e6 1e6",
              "let c = -imag(i(V_top))/(2*pi*1e6)", 'echo "RESULT c_top $&c"', ".endc", ".end", ""]
    d = run / f"cmim_{cap_corner}"
    d.mkdir(exist_ok=True)
    (d / rep["netlist"]).write_text((run / rep["netlist"]).read_text())
    return spice.run_deck("\n".join(lines), d, name="cmim", expect=["c_top"])["c_top"]


def test_extracted_cmim_capacitance_matches_area_and_perimeter(tiny):
    """1.5 fF/um2 x w x l + 40 aF/um x perimeter (cap_typ), plus a few fF of extracted parasitics
    at most: within 3 %, which a factor of 2 or a w/l in the wrong unit would miss by far."""
    rep, run = tiny
    w, l = layouts.MIM_W_UM, layouts.MIM_L_UM
    c_area_perimeter = (1.5 * w * l + 0.040 * 2 * (w + l)) * 1e-15
    c = _measure_cmim(run, rep, "cap_typ")
    assert abs(c - c_area_perimeter) <= 0.03 * c_area_perimeter, (c, c_area_perimeter)
    assert c >= c_area_perimeter  # parasitics only add


# ---------------------------------------------------------------- R and C of a wire vs the tech file

def _tech_number(keyword, args):
    """First (nominal-variant) value of `<keyword> <args> value` in the kit's Magic extract tech."""
    text = kit.kit_dir().joinpath(*EXTRACT_TECH).read_text()
    m = re.search(rf"^\s*{keyword}\s+{re.escape(args)}\s+([-\d.]+)", text, re.MULTILINE)
    assert m, f"{keyword} {args} not found in the extract tech"
    return float(m.group(1))


def _resistance_between(res, a, b):
    """Effective resistance between nodes a and b of a resistor list."""
    nodes = sorted({n for r in res for n in r[:2]})
    idx = {n: i for i, n in enumerate(nodes)}
    g = np.zeros((len(nodes), len(nodes)))
    for n1, n2, r in res:
        i, j = idx[n1], idx[n2]
        g[i, i] += 1 / r
        g[j, j] += 1 / r
        g[i, j] -= 1 / r
        g[j, i] -= 1 / r
    ref = idx[b]
    keep = [i for i in range(len(nodes)) if i != ref]
    inj = np.zeros(len(nodes))
    inj[idx[a]] = 1.0
    v = np.linalg.solve(g[np.ix_(keep, keep)], inj[keep])
    return v[keep.index(idx[a])]


def _wire_run(tmp_path, length_um, resistance):
    gds = layouts.draw_wire(tmp_path / f"wire{length_um}.gds", length_um)
    run = pex.run_magic(tmp_path / f"w{length_um}_{int(resistance)}", gds, layouts.WIRE_TOP,
                        ["a"], resistance=resistance)
    return pex.parse_netlist(run["netlist"].read_text())


def test_wire_r_and_c_match_the_tech_file(tmp_path):
    """A Metal1 wire 1 um wide lengthened by 100 um adds 100 squares of Metal1 sheet resistance
    and 100 um2 of area plus 200 um of edge capacitance to the substrate."""
    area = _tech_number("defaultareacap", "allm1 metal1")       # aF/um2
    perim = _tech_number("defaultperimeter", "allm1 metal1")    # aF/um
    sheet = _tech_number("resist", "(allm1)/metal1") * 1e-3     # mOhm/sq -> Ohm/sq
    dl = 100.0
    c_tech = (dl * layouts.WIRE_W_UM * area + 2 * dl * perim) * 1e-18   # tech file's area + edge C
    r_tech = sheet * dl / layouts.WIRE_W_UM                               # sheet R x squares

    def node_c(net):
        return sum(c for n1, n2, c in net["caps"] if "a" in (n1, n2) or n1.startswith("a."))

    c1, c2 = _wire_run(tmp_path, 100, False), _wire_run(tmp_path, 200, False)
    dc = node_c(c2) - node_c(c1)
    assert abs(dc - c_tech) <= 0.02 * c_tech, (dc, c_tech)

    def r_to_drain(net):
        drain = net["devices"][0]["nodes"][0]
        return _resistance_between(net["res"], "a", drain)

    r1, r2 = _wire_run(tmp_path, 100, True), _wire_run(tmp_path, 200, True)
    dr = r_to_drain(r2) - r_to_drain(r1)
    assert abs(dr - r_tech) <= 0.02 * r_tech, (dr, r_tech)


def test_sidewall_coupling_matches_the_tech_file(tmp_path):
    """Two Metal1 wires 100 um long, 1 um apart: coupling = length x sidewall / (space + offset)
    with the tech file's `defaultsidewall allm1 metal1 <sidewall> <offset>` (a factor of 2 fails
    here)."""
    text = kit.kit_dir().joinpath(*EXTRACT_TECH).read_text()
    m = re.search(r"^\s*defaultsidewall\s+allm1\s+metal1\s+([-\d.]+)\s+([-\d.]+)", text, re.MULTILINE)
    assert m, "defaultsidewall allm1 metal1 not found in the extract tech"
    side, offset = float(m.group(1)), float(m.group(2))
    length, space = 100.0, 1.0
    c_tech = length * side / (space + offset) * 1e-18
    gds = layouts.draw_pair(tmp_path / "pair.gds", length, space)
    run = pex.run_magic(tmp_path / "pair", gds, layouts.PAIR_TOP, ["a", "b"], resistance=False)
    net = pex.parse_netlist(run["netlist"].read_text())
    coupling = sum(c for n1, n2, c in net["caps"] if {n1, n2} == {"a", "b"})
    assert abs(coupling - c_tech) <= 0.02 * c_tech, (coupling, c_tech)


# ---------------------------------------------------------------- gates: inputs removed, garbled, short

def test_removed_gds_fails(tmp_path):
    with pytest.raises(pex.PexError, match="missing or empty GDS"):
        pex.extract(tmp_path / "none.gds", "tiny", layouts.TINY_PINS, tmp_path / "pex")


def test_empty_gds_fails(tmp_path):
    (tmp_path / "e.gds").write_bytes(b"")
    with pytest.raises(pex.PexError, match="missing or empty GDS"):
        pex.extract(tmp_path / "e.gds", "tiny", layouts.TINY_PINS, tmp_path / "pex")


def test_garbled_gds_fails(tmp_path):
    rng = np.random.default_rng(7)
    (tmp_path / "g.gds").write_bytes(rng.integers(0, 256, 4000, dtype=np.uint8).tobytes())
    with pytest.raises(pex.PexError, match="cannot read GDS"):
        pex.extract(tmp_path / "g.gds", "tiny", layouts.TINY_PINS, tmp_path / "pex")


def test_truncated_gds_fails(tmp_path):
    good = layouts.draw_tiny(tmp_path / "t.gds").read_bytes()
    (tmp_path / "t.gds").write_bytes(good[: len(good) // 2])
    with pytest.raises(pex.PexError):
        pex.extract(tmp_path / "t.gds", "tiny", layouts.TINY_PINS, tmp_path / "pex")


def test_wrong_top_cell_fails(tmp_path):
    gds = layouts.draw_tiny(tmp_path / "t.gds")
    with pytest.raises(pex.PexError, match="no cell 'nocell'"):
        pex.extract(gds, "nocell", layouts.TINY_PINS, tmp_path / "pex")


def test_missing_pin_label_fails(tmp_path):
    gds = layouts.draw_tiny(tmp_path / "t.gds", drop=("g",))
    with pytest.raises(pex.PexError, match=r"declared pins missing from the extracted ports: g\b"):
        pex.extract(gds, "tiny", layouts.TINY_PINS, tmp_path / "pex")


def test_label_on_two_unconnected_nets_fails(tmp_path):
    """A second `g` label on a separate Metal1 piece: Magic would join the two by name in the
    netlist and hide the open; its extraction warning fails the step."""
    pya = layouts._pya()
    gds = layouts.draw_tiny(tmp_path / "t.gds")
    ly = pya.Layout()
    ly.read(str(gds))
    top = ly.cell("tiny")
    top.shapes(ly.layer(8, 0)).insert(pya.Box(-5000, 3000, -3000, 4000))
    top.shapes(ly.layer(8, 25)).insert(pya.Text("g", pya.Trans(-4000, 3500)))
    ly.write(str(gds))
    with pytest.raises(pex.PexError, match='Label "g" attached to more than one unconnected node'):
        pex.extract(gds, "tiny", layouts.TINY_PINS, tmp_path / "pex")


def test_two_labels_on_one_net_pass(tmp_path):
    pya = layouts._pya()
    gds = layouts.draw_tiny(tmp_path / "t.gds")
    ly = pya.Layout()
    ly.read(str(gds))
    ly.cell("tiny").shapes(ly.layer(8, 25)).insert(pya.Text("d", pya.Trans(1030, 900)))
    ly.write(str(gds))
    rep = pex.extract(gds, "tiny", layouts.TINY_PINS, tmp_path / "pex")
    assert rep["pass"] is True and rep["devices_by_type"] == {"cap_cmim": 1, "sg13_lv_nmos": 2}


def test_layout_without_devices_fails(tmp_path):
    pya = layouts._pya()
    ly = pya.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("tiny")
    top.shapes(ly.layer(8, 0)).insert(pya.Box(0, 0, 5000, 1000))
    top.shapes(ly.layer(8, 25)).insert(pya.Text("g", pya.Trans(100, 500)))
    ly.write(str(tmp_path / "w.gds"))
    with pytest.raises(pex.PexError, match="draws no MOS gate, no MIM plate and no rppd"):
        pex.extract(tmp_path / "w.gds", "tiny", ["g"], tmp_path / "pex")


def _path_with(tmp_path, tools):
    """A PATH holding only links to the named tools (and a fake magic when given as text)."""
    bindir = tmp_path / "bin"
    bindir.mkdir(exist_ok=True)
    for name, target in tools.items():
        p = bindir / name
        if isinstance(target, str) and target.startswith("#!"):
            p.write_text(target)
            p.chmod(p.stat().st_mode | stat.S_IXUSR)
        else:
            p.symlink_to(target)
    return str(bindir)


def test_path_without_magic_fails(tmp_path, monkeypatch):
    gds = layouts.draw_tiny(tmp_path / "t.gds")
    ng = kit.need_tool("ngspice")
    monkeypatch.setenv("PATH", _path_with(tmp_path, {"ngspice": ng}))
    with pytest.raises(kit.KitError, match="magic"):
        pex.extract(gds, "tiny", layouts.TINY_PINS, tmp_path / "pex")


FAKE_MAGIC = {
    "crash": "#!/bin/sh\nkill -SEGV $$\n",
    "exit1": "#!/bin/sh\necho something\nexit 1\n",
    "no_end_marker": "#!/bin/sh\necho 'Loading pex.tcl'\nexit 0\n",
    "no_output": "#!/bin/sh\necho 'PEX_FEEDBACK_COUNT: 0'\necho PEX_DONE\nexit 0\n",
    "empty_output": "#!/bin/sh\n: > tiny.ext\n: > tiny_magic.spice\necho 'PEX_FEEDBACK_COUNT: 0'\n"
                    "echo PEX_DONE\nexit 0\n",
    "no_warning_count": "#!/bin/sh\necho x > tiny.ext\necho x > tiny_magic.spice\necho PEX_DONE\nexit 0\n",
    "warning_count_mismatch": "#!/bin/sh\necho x > tiny.ext\necho x > tiny_magic.spice\n"
                              "echo 'PEX_FEEDBACK_COUNT: 2'\necho 'Feedback #1: planted'\necho PEX_DONE\n",
    "script_error": "#!/bin/sh\necho 'PEX_ERROR: top cell tiny not found'\nexit 2\n",
}
FAKE_MATCH = {"crash": "crashed", "exit1": "exited 1", "no_end_marker": "did not reach the end",
              "no_output": "left no or an empty", "empty_output": "left no or an empty",
              "script_error": "top cell tiny not found", "no_warning_count": "no extraction warning count",
              "warning_count_mismatch": "2 extraction warnings but printed 1"}


@pytest.mark.parametrize("kind", sorted(FAKE_MAGIC))
def test_magic_failures_fail(tmp_path, monkeypatch, kind):
    gds = layouts.draw_tiny(tmp_path / "t.gds")
    path = _path_with(tmp_path, {"magic": FAKE_MAGIC[kind], "ngspice": kit.need_tool("ngspice")})
    # the fake magic first, then the PATH the tests run with (for sh and kill)
    monkeypatch.setenv("PATH", path + os.pathsep + os.environ.get("PATH", ""))
    with pytest.raises(pex.PexError, match=FAKE_MATCH[kind]):
        pex.extract(gds, "tiny", layouts.TINY_PINS, tmp_path / "pex")


def test_unloadable_netlist_fails_the_ngspice_check(tiny, tmp_path):
    rep, run = tiny
    bad = tmp_path / "tiny_pex.spice"
    bad.write_text((run / rep["netlist"]).read_text().replace("sg13_lv_nmos", "sg13_lv_nmos_nokit"))
    with pytest.raises(pex.PexError, match="ngspice cannot load"):
        pex.op_check(bad, "tiny", layouts.TINY_PINS, tmp_path / "op")


def test_step_without_gds_fails_and_reports_no_route(tmp_path, monkeypatch):
    monkeypatch.setenv("OXSTEP_BUILD", str(tmp_path / "build"))
    assert pex.step("ota") == 1
    rep = json.loads((tmp_path / "build" / "ota" / "pex" / "pex.json").read_text())
    assert rep["pass"] is False and rep["route"] is None and "missing or empty GDS" in rep["error"]


# ---------------------------------------------------------------- gates on parsed netlists

NETLIST = """* test
.subckt t a b vss
X0 a b vss vss sg13_lv_nmos w=1u l=0.5u
X1 a b cap_cmim w=10u l=10u
C0 a vss 1f
C1 a b 0.5f $ **FLOATING
R0 a b 2
.ends
"""
LAYOUT = {"nmos": 1, "pmos": 0, "cmim": 1, "rppd": 0, "gate_area_um2": {"nmos": 0.5, "pmos": 0.0},
          "mim_area_um2": 100.0, "rppd_area_um2": 0.0, "rppd_bodies": []}


def test_check_netlist_passes_the_reference():
    net = pex.parse_netlist(NETLIST)
    assert pex.check_netlist(net, ["a", "b", "vss"], LAYOUT) == []
    assert pex.cap_only_nets(net) == []


@pytest.mark.parametrize("edit, match", [
    (lambda t: t.replace(".subckt t a b vss", ".subckt t a vss"), "missing from the extracted ports: b"),
    (lambda t: t.replace(".subckt t a b vss", ".subckt t a b vss x"), "not declared pins: x"),
    (lambda t: re.sub(r"^X.*\n", "", t, flags=re.M), "no devices extracted"),
    (lambda t: re.sub(r"^C.*\n", "", t, flags=re.M), "no parasitic capacitor"),
    (lambda t: t.replace("C0 a vss 1f", "C0 a vss 0"), None),
    (lambda t: t.replace("sg13_lv_nmos", "sg13_lv_pmos"), "differ from the layout"),
    (lambda t: t.replace("X1 a b cap_cmim w=10u l=10u", "X1 a b cap_cmim w=10u l=10u\nX2 a b cap_cmim w=10u l=10u"),
     "differ from the layout"),
    # the area tolerance is 1 % + 0.001 um2: 0.006 um2 of the 0.5 um2 gate, 1.001 um2 of the
    # 100 um2 plate; each case is just past it (under 1 % of the tolerance past)
    (lambda t: t.replace("w=1u l=0.5u", "w=1.0121u l=0.5u"), "w\\*l sum"),
    (lambda t: t.replace("w=1u l=0.5u", "w=0.9879u l=0.5u"), "w\\*l sum"),
    (lambda t: t.replace("cap_cmim w=10u", "cap_cmim w=10.1002u"), "w\\*l sum"),
    (lambda t: t.replace("cap_cmim w=10u", "cap_cmim w=9.8998u"), "w\\*l sum"),
    (lambda t: t.replace("sg13_lv_nmos", "rsil"), "not a device of this flow"),
    (lambda t: t.replace("X0 a b vss vss sg13_lv_nmos", "X0 a b vss sg13_lv_nmos"), "has 3 nodes, expected 4"),
])
def test_check_netlist_gates(edit, match):
    text = edit(NETLIST)
    net = pex.parse_netlist(text)
    fails = pex.check_netlist(net, ["a", "b", "vss"], LAYOUT)
    if match is None:  # C0 at zero: C1 is still a parasitic capacitor
        assert fails == []
    else:
        assert any(re.search(match, f) for f in fails), fails


@pytest.mark.parametrize("old,new", [("w=1u l=0.5u", "w=1.0119u l=0.5u"), ("w=1u l=0.5u", "w=0.9881u l=0.5u"),
                                     ("cap_cmim w=10u", "cap_cmim w=10.1u"), ("cap_cmim w=10u", "cap_cmim w=9.9u")])
def test_check_netlist_area_just_within_tolerance_passes(old, new):
    text = NETLIST.replace(old, new)
    assert pex.check_netlist(pex.parse_netlist(text), ["a", "b", "vss"], LAYOUT) == []


def test_cap_only_nets_found():
    net = pex.parse_netlist(NETLIST.replace("C0 a vss 1f", "C0 a vss 1f\nC9 q vss 1f"))
    assert pex.cap_only_nets(net) == ["q"]


@pytest.mark.parametrize("body", ["sub", "w_n26_n36#", "vss_x.t0"])
def test_mos_body_on_no_pin_fails(body):
    text = NETLIST.replace("X0 a b vss vss sg13_lv_nmos", f"X0 a b vss {body} sg13_lv_nmos")
    fails = pex.check_netlist(pex.parse_netlist(text), ["a", "b", "vss"], LAYOUT)
    assert any("MOS bodies on net" in f for f in fails), fails


def test_mos_body_on_a_pin_subnode_passes():
    text = NETLIST.replace("X0 a b vss vss sg13_lv_nmos", "X0 a b vss vss.t3 sg13_lv_nmos")
    assert pex.check_netlist(pex.parse_netlist(text), ["a", "b", "vss"], LAYOUT) == []


def test_pin_tied_only_to_capacitors_fails():
    text = NETLIST.replace(".subckt t a b vss", ".subckt t a b vss f").replace("C0 a vss 1f", "C0 f vss 1f")
    fails = pex.check_netlist(pex.parse_netlist(text), ["a", "b", "vss", "f"], LAYOUT)
    assert any("connected to no device or resistor: f" in f for f in fails), fails


@pytest.mark.parametrize("text, match", [
    (NETLIST.replace(".ends\n", ""), "no .ends"),
    (NETLIST.replace(".subckt t a b vss\n", ""), "outside the .subckt|no .subckt"),
    (NETLIST.replace("C0 a vss 1f", "C0 a vss 1q!"), "not a SPICE number"),
    (NETLIST.replace("C0 a vss 1f", "C0 a vss"), "capacitor line not understood"),
    (NETLIST.replace("R0 a b 2", "L0 a b 2n"), "not expected"),
    (NETLIST + ".subckt u a\n.ends\n", "more than one"),
])
def test_garbled_netlists_fail(text, match):
    with pytest.raises(pex.PexError, match=match):
        pex.parse_netlist(text)


@pytest.mark.parametrize("text, value", [("0.82282f", 8.2282e-16), ("1.5p", 1.5e-12), ("17.2411", 17.2411),
                                         ("2meg", 2e6), ("10u", 1e-5), ("-0.01149f", -1.149e-17)])
def test_spice_numbers(text, value):
    assert pex.spice_number(text) == pytest.approx(value, rel=1e-12)


def test_compare_runs_total_capacitance_limit_both_sides():
    c_net = pex.parse_netlist(NETLIST.replace("C0 a vss 1f", "C0 a vss 100f"))
    # C total 100.5 fF; limit 2 % + 1 fF = 3.01 fF: totals 103.4/97.6 pass, 103.6/97.4 fail
    for val, ok in [("102.9f", True), ("97.1f", True), ("103.1f", False), ("96.9f", False)]:
        r_net = pex.parse_netlist(NETLIST.replace("C0 a vss 1f", f"C0 a vss {val}"))
        fails = pex.compare_runs(c_net, r_net)
        assert (fails == []) is ok, (val, fails)


def test_compare_runs_needs_resistors_and_same_devices_and_ports():
    c_net = pex.parse_netlist(NETLIST)
    no_r = pex.parse_netlist(NETLIST.replace("R0 a b 2\n", ""))
    assert any("no resistor" in f for f in pex.compare_runs(c_net, no_r))
    more = pex.parse_netlist(NETLIST.replace("X1 a b cap_cmim", "X2 a b vss vss sg13_lv_nmos w=1u l=0.5u\nX1 a b cap_cmim"))
    assert any("devices" in f for f in pex.compare_runs(c_net, more))
    assert any("devices" in f for f in pex.compare_runs(more, c_net))
    swapped = pex.parse_netlist(NETLIST.replace(".subckt t a b vss", ".subckt t b a vss"))
    assert any("ports" in f for f in pex.compare_runs(c_net, swapped))


def test_dropin_wrapper_reorders_by_name():
    net = pex.parse_netlist(NETLIST)
    text = pex.dropin_text(NETLIST, net, "t", ["vss", "b", "a"], "* h\n")
    assert pex.parse_netlist_any(text, "t") == ["vss", "b", "a"]
    # the same names in another order: the .subckt line written again, no wrapper level, the
    # devices on the same named nodes
    assert "t_pex_core" not in text and "Xcore" not in text
    assert pex.parse_netlist(text)["devices"] == net["devices"]
    # other names: a wrapper by position (Magic's ports) around the core
    other = pex.dropin_text(NETLIST, net, "t", ["x", "y", "z"], "* h\n")
    assert "Xcore a b vss t_pex_core" in other
    same = pex.dropin_text(NETLIST, net, "t", ["a", "b", "vss"], "* h\n")
    assert "t_pex_core" not in same and pex.parse_netlist_any(same, "t") == ["a", "b", "vss"]


# ---------------------------------------------------------------- the RC route must run: a fallback fails

DOUBLED = Path(__file__).resolve().parent / "cases" / "pex" / "keep_doubled_coupling.patch"


def test_rc_with_magic_doubled_coupling_fails_the_gate(tmp_path):
    """A copy of the package whose script keeps extresist's second copy of each coupling capacitor
    (a deliberate test bug, applied as a patch): the RC netlist's total C exceeds the C run's, the
    RC result is refused, the C netlist is written and named, and the gate fails."""
    import subprocess
    import faultlib
    copy = tmp_path / "copy"
    faultlib.copy_repo(copy)
    faultlib.apply_patch(copy, DOUBLED)
    gds = layouts.draw_tiny(tmp_path / "t.gds")
    code = ("import json, sys; from oxstep import pex; "
            f"rep = pex.extract({str(gds)!r}, 'tiny', {layouts.TINY_PINS!r}, {str(tmp_path / 'pex')!r}); "
            "print('REPORT ' + json.dumps(rep))")
    env = dict(os.environ, PYTHONPATH=str(copy))
    r = subprocess.run([sys.executable, "-c", code], cwd=copy, env=env, stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, text=True)
    assert r.returncode == 0, r.stdout
    rep = json.loads(r.stdout.split("REPORT ", 1)[1])
    assert rep["route"] == pex.ROUTE_C and rep["pass"] is False
    assert "RC result rejected" in rep["route_reason"] and "total capacitance" in rep["route_reason"]
    assert "L6" in rep["fail_reason"]
    assert rep["rc_run"]["cap_total_fF"] > 1.2 * rep["c_run"]["cap_total_fF"]
    assert "route: magic C+coupling, no R (RC result rejected" in (tmp_path / "pex" / "tiny_pex.spice").read_text()


def test_doubled_coupling_patch_says_it_is_a_test_bug():
    assert "deliberate test bug" in DOUBLED.read_text().splitlines()[0].lower()


def _crashing_rc(monkeypatch):
    real = pex.run_magic

    def crashing(run_dir, gds, top, pins, resistance, **kw):
        if resistance:
            raise pex.PexError("magic crashed (signal 11) in rc; see magic.log")
        return real(run_dir, gds, top, pins, resistance, **kw)
    monkeypatch.setattr(pex, "run_magic", crashing)


def test_rc_crash_fails_the_gate_and_says_why(tmp_path, monkeypatch):
    _crashing_rc(monkeypatch)
    gds = layouts.draw_tiny(tmp_path / "t.gds")
    rep = pex.extract(gds, "tiny", layouts.TINY_PINS, tmp_path / "pex")
    assert rep["route"] == pex.ROUTE_C and rep["res_count"] == 0
    assert "resistance extraction failed: magic crashed (signal 11)" in rep["route_reason"]
    assert rep["pass"] is False and "did not run" in rep["fail_reason"]
    from oxstep import check
    ok, note = check.judge_pex(rep)
    assert ok is False and "pass=False" in note


def test_rc_crash_fails_the_step(tmp_path, monkeypatch):
    """The flow step on a block whose R+C run crashes exits 1 and its report names the C route."""
    _crashing_rc(monkeypatch)
    blocks = tmp_path / "blocks"
    (blocks / "tiny").mkdir(parents=True)
    (blocks / "tiny" / "block.yaml").write_text(
        "block: tiny\nsubckt: tiny\npins: [" + ", ".join(layouts.TINY_PINS) + "]\n")
    monkeypatch.setenv("OXSTEP_BLOCKS", str(blocks))
    monkeypatch.setenv("OXSTEP_BUILD", str(tmp_path / "build"))
    (tmp_path / "build" / "tiny").mkdir(parents=True)
    layouts.draw_tiny(tmp_path / "build" / "tiny" / "tiny.gds")
    assert pex.step("tiny") == 1
    rep = json.loads((tmp_path / "build" / "tiny" / "pex" / "pex.json").read_text())
    assert rep["pass"] is False and rep["route"] == pex.ROUTE_C and rep["block"] == "tiny"


def test_rc_netlist_ngspice_failure_fails_the_gate(tmp_path, monkeypatch):
    real = pex.op_check
    calls = []

    def failing_first(netlist, *a, **kw):
        calls.append(Path(netlist).read_text())
        if len(calls) == 1:
            raise pex.PexError("ngspice cannot load or solve the extracted netlist: planted")
        return real(netlist, *a, **kw)

    monkeypatch.setattr(pex, "op_check", failing_first)
    gds = layouts.draw_tiny(tmp_path / "t.gds")
    rep = pex.extract(gds, "tiny", layouts.TINY_PINS, tmp_path / "pex")
    assert "route: magic RC" in calls[0] and len(calls) == 2
    assert rep["route"] == pex.ROUTE_C and "RC netlist failed the ngspice check" in rep["route_reason"]
    assert rep["pass"] is False


def test_report_names_the_files_it_judged(tiny):
    rep, run = tiny
    assert rep["netlist_sha256"] == kit.sha256(run / rep["netlist"])
    assert len(rep["gds_sha256"]) == 64


# ---------------------------------------------------------------- largest values, both orders

@pytest.mark.parametrize("order", [("v_a", "v_b", "v_c"), ("v_c", "v_b", "v_a")])
def test_largest_pin_difference_in_both_orders(order):
    ext = {"v_a": 0.60, "v_b": 0.30, "v_c": 1.20}
    sch = {"v_a": 0.61, "v_b": 0.25, "v_c": 1.20}
    a = {k: ext[k] for k in order}
    b = {k: sch[k] for k in reversed(order)}
    key, dv = pex.largest_difference(a, b)
    assert key == "v_b" and dv == pytest.approx(0.05)
    key, dv = pex.largest_difference(b, a)                  # the sign of the difference does not matter
    assert key == "v_b" and dv == pytest.approx(0.05)
    assert pex.largest_difference({"v_a": 1.0}, {"v_x": 1.0}) == (None, None)


@pytest.mark.parametrize("values", [("1", "5", "3"), ("5", "3", "1"), ("3", "1", "5")])
def test_res_max_in_every_order(values):
    text = NETLIST.replace("R0 a b 2\n", "".join(f"R{i} a b {v}\n" for i, v in enumerate(values)))
    s = pex.summarize(pex.parse_netlist(text))
    assert s["res_max_ohm"] == 5.0 and s["res_count"] == 3 and s["res_total_ohm"] == 9.0


# ---------------------------------------------------------------- rppd

import rppd_layout  # noqa: E402  (tests/cases/pex)

MODELS = ("libs.tech", "ngspice", "models")


@pytest.fixture(scope="module")
def rppd_run(tmp_path_factory):
    """The rppd layout (R1 straight, R2 with one bend, an nmos) extracted once: (report, folder, gds)."""
    d = tmp_path_factory.mktemp("pex_rppd")
    gds = rppd_layout.draw(d / "rtest.gds")
    rep = pex.extract(gds, rppd_layout.TOP, rppd_layout.PINS, d / "pex")
    return rep, d / "pex", gds


def _rppd_lines(text):
    net = pex.parse_netlist(text)
    return sorted((d for d in net["devices"] if d["model"] == "rppd"),
                  key=lambda d: pex.rppd_centreline_um(d["params"]))


def test_rppd_extraction_passes(rppd_run):
    rep, _, _ = rppd_run
    assert rep["pass"] is True and rep["route"] == pex.ROUTE_RC, rep.get("route_reason")
    assert rep["devices_by_type"] == {"rppd": 2, "sg13_lv_nmos": 1}
    assert rep["layout_devices"]["rppd"] == 2 and rep["layout_devices"]["nmos"] == 1
    assert rep["ports"] == rppd_layout.PINS and rep["res_count"] > 0


def test_extracted_rppd_holds_the_drawn_sizes(rppd_run):
    """The kit's rppd subcircuit with the PCell's w, l (per stripe), b and ps within one 5 nm grid
    step; the bent one as Magic wrote it has l = its centre-line length (body area / w from the
    GDS) and no b."""
    rep, run, gds = rppd_run
    r1, r2 = _rppd_lines((run / rep["netlist"]).read_text())
    for d, name in ((r1, "R1"), (r2, "R2")):
        want = rppd_layout.RES[name]
        p = d["params"]
        assert len(d["nodes"]) == 3 and pex.base_net(d["nodes"][2]) == "vss"
        assert abs(p["w"] * 1e6 - want["w"]) <= 0.005 and abs(p["l"] * 1e6 - want["l"]) <= 0.005, p
        assert p.get("b", 0) == want["b"]
        if want["b"]:
            assert abs(p["ps"] * 1e6 - want["ps"]) <= 0.005, p
    (magic,) = rep["rppd_model_terms"]
    m = pex.parse_netlist(".subckt t r2a r2b vss\n" + magic["magic"] + "\n.ends\n")["devices"][0]
    area = dict(rppd_layout.body_areas(gds))[rppd_layout.RES["R2"]["x"] / 1000]
    assert "b" not in m["params"] and abs(m["params"]["l"] * 1e6 - area / 1.0) <= 0.005, (magic, area)


def _model_numbers():
    """kappa, the weff offset, rzspec and xw of the kit's rppd model and rsh_rppd at res_typ."""
    models = kit.kit_dir().joinpath(*MODELS)
    text = (models / "resistors_mod.lib").read_text()
    sub = text[text.index(".subckt rppd"):]
    sub = sub[:sub.index(".ends")]

    def num(pattern, where):
        m = re.search(pattern, where)
        assert m, pattern
        return float(m.group(1))
    corner = (models / "cornerRES.lib").read_text()
    m = re.search(r"^\.LIB res_typ\s*$(.*?)^\.ENDL res_typ", corner, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    assert m, "no res_typ section in cornerRES.lib"
    typ = m.group(1)
    return {"kappa": num(r"kappa=([\d.eE+-]+)", sub), "dw": num(r"weff=w\+([\d.eE+-]+)", sub),
            "rzspec": num(r"rzspec=([\d.eE+-]+)", sub), "xw": num(r"xw=([\d.eE+-]+)", sub) * 1e-6,
            "rsh": num(r"rsh_rppd\s*=\s*([\d.eE+-]+)", typ)}


def _formula_ohm(w, l, b, ps, k):
    """The model's resistance: leff = (b+1) l + (2/kappa weff + ps) b, R3-CMC's width w + dw + xw,
    and rzspec / w at each end."""
    weff = w + k["dw"]
    leff = (b + 1) * l + (2 / k["kappa"] * weff + ps) * b
    return k["rsh"] * leff / (weff + k["xw"]) + 2 * k["rzspec"] / w


def _resistances(run, netlists):
    """{tag: (R r1a-r1b, R r2a-r2b)} at res_typ, 27 C, 0.1 V across each resistor, one ngspice run;
    netlists: {tag: (file name, text, subckt, its pins)}."""
    d = run / "rmeas"
    d.mkdir(exist_ok=True)
    lines = ["* rppd resistances", ".lib cornerMOSlv.lib mos_tt", ".lib cornerCAP.lib cap_typ",
             ".lib cornerRES.lib res_typ", f".temp {kit.TEMP_C}"]
    expect = []
    for tag, (name, text, sub, pins) in netlists.items():
        (d / name).write_text(text)
        lines.append(f".include {name}")
        nodes = {"r1a": f"{tag}1", "r2a": f"{tag}2"}
        lines.append(f"X{tag} " + " ".join(nodes.get(p, "0" if p in ("r1b", "r2b", "vss") else f"{tag}_{p}")
                                           for p in pins) + f" {sub}")
        for i in (1, 2):
            lines.append(f"V{tag}{i} {tag}{i} 0 0.1")
    lines += [".control", "set num_threads=1", "op"]
    for tag in netlists:
        for i in (1, 2):
            lines += [f"let r{i}_{tag} = -0.1/i(V{tag}{i})", f'echo "RESULT r{i}_{tag} $&r{i}_{tag}"']
            expect.append(f"r{i}_{tag}")
    lines += [".endc", ".end", ""]
    res = spice.run_deck("\n".join(lines), d, name="rmeas", expect=expect)
    return {tag: (res[f"r1_{tag}"], res[f"r2_{tag}"]) for tag in netlists}


def test_extracted_rppd_resistance_matches_the_schematic(rppd_run):
    """At res_typ: the schematic's R1 and R2 (ngspice) agree with the model's formula within
    0.1 %; the extracted ones exceed them by Magic's terminal contact resistance (5 Ohm at each
    end, which the model's end resistance already holds): within 0.5 %. Magic's own line for the
    bent R2 (l = centre line, no b) reads 2 w - 2/kappa weff more per bend: its excess over the
    schematic is that formula's within 1 %, about 4 % of R2 (why the line is rewritten)."""
    rep, run, _ = rppd_run
    sch = "\n".join([".subckt rsch r1a r1b r2a r2b vss",
                     "XR1 r1a r1b vss rppd w=1u l=10u b=0", "XR2 r2a r2b vss rppd w=1u l=10u b=1 ps=0.18u",
                     ".ends", ""])
    (magic,) = rep["rppd_model_terms"]
    mline = magic["magic"].split()
    mag = "\n".join([".subckt rmag r1a r1b r2a r2b vss", "XR1 r1a r1b vss rppd w=1u l=10u",
                     "XR2 r2a r2b vss " + " ".join(mline[4:]), ".ends", ""])
    five = ["r1a", "r1b", "r2a", "r2b", "vss"]
    got = _resistances(run, {"s": ("sch.spice", sch, "rsch", five),
                             "e": (rep["netlist"], (run / rep["netlist"]).read_text(), "rtest", rppd_layout.PINS),
                             "m": ("mag.spice", mag, "rmag", five)})
    k = _model_numbers()
    r = rppd_layout.RES
    formula = [_formula_ohm(r[n]["w"] * 1e-6, r[n]["l"] * 1e-6, r[n]["b"], r[n]["ps"] * 1e-6, k)
               for n in ("R1", "R2")]
    for i in (0, 1):
        assert got["s"][i] == pytest.approx(formula[i], rel=1e-3), (got, formula)
        assert 0 < got["e"][i] - got["s"][i] <= 0.005 * got["s"][i], got
    lc = 2 * 10e-6 + 2 * 1e-6 + 0.18e-6
    excess = _formula_ohm(1e-6, lc, 0, 0, k) - formula[1]
    assert got["m"][1] - got["s"][1] == pytest.approx(excess, rel=0.01), (got, excess)
    assert 0.03 < excess / formula[1] < 0.06


def test_rppd_bodies_of_the_pcell_are_measured_from_geometry(tmp_path):
    """Stripe length, bends and space of rppd PCells with 1 to 3 bends, widths 0.5-2 um, from
    the GDS alone (no Magic): each as the PCell was asked."""
    gds, _ = rppd_layout.draw_bends(tmp_path / "b.gds")
    bodies = pex.layout_devices(gds, rppd_layout.BENDS_TOP)["rppd_bodies"]
    got = sorted((b["w"], b["l"], b["b"], b["ps"]) for b in bodies)
    assert got == sorted(rppd_layout.BENDS), bodies
    assert all(b["error"] is None for b in bodies)


def test_bent_rppd_lines_are_rewritten_in_the_models_terms(tmp_path):
    gds, pins = rppd_layout.draw_bends(tmp_path / "b.gds")
    rep = pex.extract(gds, rppd_layout.BENDS_TOP, pins, tmp_path / "pex")
    assert rep["pass"] is True and rep["devices_by_type"] == {"rppd": len(rppd_layout.BENDS)}
    net = pex.parse_netlist((tmp_path / "pex" / rep["netlist"]).read_text())
    got = sorted((round(d["params"]["w"] * 1e6, 4), round(d["params"]["l"] * 1e6, 4), d["params"]["b"],
                  round(d["params"]["ps"] * 1e6, 4)) for d in net["devices"])
    assert got == sorted(rppd_layout.BENDS)
    assert len(rep["rppd_model_terms"]) == len(rppd_layout.BENDS)


def test_polyres_outside_rppd_is_refused(tmp_path):
    pya = layouts._pya()
    gds = rppd_layout.draw(tmp_path / "r.gds")
    ly = pya.Layout()
    ly.read(str(gds))
    ly.cell(rppd_layout.TOP).shapes(ly.layer(128, 0)).insert(pya.Box(-8000, 0, -7000, 5000))
    ly.write(str(gds))
    with pytest.raises(pex.PexError, match="PolyRes outside an rppd body"):
        pex.layout_devices(gds, rppd_layout.TOP)


RNET = """* two rppd
.subckt t a b c vss
X0 a b vss rppd l=10u w=1u
X1 b c vss rppd w=1u l=10u b=1 ps=0.18u
C0 a vss 1f
R0 a b 2
.ends
"""
RLAYOUT = {"nmos": 0, "pmos": 0, "cmim": 0, "rppd": 2, "gate_area_um2": {"nmos": 0.0, "pmos": 0.0},
           "mim_area_um2": 0.0, "rppd_area_um2": 32.18, "rppd_bodies": [
               {"w": 1.0, "lc": 10.0, "l": 10.0, "b": 0, "ps": 0.0, "error": None, "box_um": [0, 0, 1, 10]},
               {"w": 1.0, "lc": 22.18, "l": 10.0, "b": 1, "ps": 0.18, "error": None, "box_um": [5, 0, 7.18, 11]}]}
RPINS = ["a", "b", "c", "vss"]


def test_rppd_reference_netlist_passes():
    assert pex.check_netlist(pex.parse_netlist(RNET), RPINS, RLAYOUT) == []


@pytest.mark.parametrize("old, new, match", [
    ("X0 a b vss rppd", "X0 a b rppd", "has 2 nodes, expected 3"),
    ("X0 a b vss rppd", "X0 a b vss vss rppd", "has 4 nodes, expected 3"),
    ("l=10u w=1u", "l=10u", "no w above zero"),
    ("l=10u w=1u", "w=1u", "no l above zero"),
    ("l=10u w=1u", "l=10u w=0", "no w above zero"),
    ("b=1 ps", "b=1.5 ps", "b=1.5"),
    ("b=1 ps", "b=-1 ps", "b=-1"),
    ("ps=0.18u", "ps=-0.18u", "ps=-1.8e-07"),
    ("X0 a b vss rppd", "X0 a b sub rppd", "rppd substrates on net sub"),
    ("X0 a b vss rppd", "X0 a b vss rsil", "not a device of this flow"),
    # one grid step (5 nm) is the tolerance on w and on the centre line: just past it on each side
    ("l=10u w=1u", "l=10u w=1.0051u", "fits no drawn rppd body"),
    ("l=10u w=1u", "l=10u w=0.9949u", "fits no drawn rppd body"),
    ("l=10u w=1u", "l=10.0051u w=1u", "fits no drawn rppd body"),
    ("l=10u w=1u", "l=9.9949u w=1u", "fits no drawn rppd body"),
    ("ps=0.18u", "ps=0.1851u", "fits no drawn rppd body"),
    ("b=1 ps=0.18u", "b=0 ps=0.18u", "fits no drawn rppd body"),
    ("X1 b c vss rppd w=1u l=10u b=1 ps=0.18u", "X1 b c vss rppd w=1u l=22.18u", None),
    ("X1 b c vss rppd w=1u l=10u b=1 ps=0.18u\n",
     "X1 b c vss rppd w=1u l=10u b=1 ps=0.18u\nX2 b c vss rppd w=1u l=10u\n", "differ from the layout"),
])
def test_rppd_lines_not_of_the_drawn_form_fail(old, new, match):
    text = RNET.replace(old, new)
    assert text != RNET
    fails = pex.check_netlist(pex.parse_netlist(text), RPINS, RLAYOUT)
    if match is None:   # Magic's own form of the bent one: its centre line fits the body
        assert fails == []
    else:
        assert any(re.search(re.escape(match), f) for f in fails), fails


@pytest.mark.parametrize("old, new", [("l=10u w=1u", "l=10u w=1.0049u"), ("l=10u w=1u", "l=9.9951u w=1u"),
                                      ("ps=0.18u", "ps=0.1849u")])
def test_rppd_lines_just_within_one_grid_step_pass(old, new):
    assert pex.check_netlist(pex.parse_netlist(RNET.replace(old, new)), RPINS, RLAYOUT) == []


@pytest.mark.parametrize("bad", ["X0 a b vss rppd l=1x0u w=1u", "X0 a b vss rppd l=10u w=1u b=one"])
def test_garbled_rppd_numbers_are_refused(bad):
    with pytest.raises(pex.PexError, match="not a SPICE number"):
        pex.parse_netlist(RNET.replace("X0 a b vss rppd l=10u w=1u", bad))


def test_rppd_rewrite_gives_the_models_terms_and_keeps_straight_lines():
    net = pex.parse_netlist(RNET.replace("w=1u l=10u b=1 ps=0.18u", "l=22.18u w=1u"))
    text, done = pex.rppd_model_terms(RNET.replace("w=1u l=10u b=1 ps=0.18u", "l=22.18u w=1u"), net,
                                      RLAYOUT["rppd_bodies"])
    assert [d["device"] for d in done] == ["X1"]
    assert "X1 b c vss rppd w=1u l=10u b=1 ps=0.18u" in text.splitlines()
    assert "X0 a b vss rppd l=10u w=1u" in text.splitlines()
    assert pex.check_netlist(pex.parse_netlist(text), RPINS, RLAYOUT) == []


def test_ambiguous_rppd_body_is_refused():
    """Two drawn bodies of one w and centre line but other bends: which one a line is cannot be told."""
    lay = dict(RLAYOUT, rppd_bodies=[dict(RLAYOUT["rppd_bodies"][1], b=0, l=22.18, ps=0.0),
                                     RLAYOUT["rppd_bodies"][1]], rppd_area_um2=44.36)
    text = RNET.replace("l=10u w=1u", "l=22.18u w=1u").replace("w=1u l=10u b=1 ps=0.18u", "l=22.18u w=1u")
    fails = pex.check_netlist(pex.parse_netlist(text), RPINS, lay)
    assert any("other stripe lengths, bends or spaces" in f for f in fails), fails
