"""LVS gate (oxstep.lvs) with the kit's deck on a tiny inverter drawn by the layout engine: the
matching netlist passes; W or L one grid step (5 nm) off, two pins shorted in the layout, a pin's
track cut open and kit subcircuit calls in place of element letters fail; two ports swapped in the `.subckt` line pass the
deck but fail the port-order check; a missing, truncated or garbled log or database and a missing
klayout fail. On a layout with two rppd (one bent) and an nmos (tests/cases/pex/rppd_layout.py):
the matching netlist passes; w or l one grid step off, b one off, w just past the deck's relative
tolerance (1e-6) and the bent rppd in the PCell's terms each fail as a property error on that
resistor alone; an rppd drawn one grid step wider is a property error on its W."""
import json
import shutil
import sys
from pathlib import Path

import pytest

from oxstep import faults, kit, lvs

HERE = Path(__file__).resolve().parent
CASES = HERE / "cases" / "lvs"
sys.path.insert(0, str(HERE / "cases" / "layout"))
sys.path.insert(0, str(HERE / "cases" / "pex"))
import tiny  # noqa: E402
import rppd_layout  # noqa: E402

PINS = tiny.INV_PINS
TOP = tiny.INV_TOP


@pytest.fixture(scope="module")
def inv_gds(tmp_path_factory):
    return tiny.draw_inv(tmp_path_factory.mktemp("lvs_inv") / "inv.gds")


@pytest.fixture(scope="module")
def match_run(inv_gds, tmp_path_factory):
    run = tmp_path_factory.mktemp("lvs_match") / "run"
    return lvs.run(inv_gds, CASES / "inv.cdl", TOP, run, PINS), run


def test_matching_inverter_passes(match_run):
    res, _ = match_run
    assert res["passed"] is True, res["details"]
    assert res["match"] is True and res["port_order_ok"] is True
    assert res["details"]["log_verdict"] == "match" and res["details"]["xref_verdict"] == "match"
    assert res["details"]["property_errors"] == [] and "black_box" not in res["details"]
    assert res["details"]["devices"] == {"layout": 2, "reference": 2}


@pytest.mark.parametrize("case,dev,param", [("inv_w_plus_5nm.cdl", "MN", "W"), ("inv_l_plus_5nm.cdl", "MP", "L"),
                                            ("inv_w_minus_5nm.cdl", "MN", "W"),
                                            ("inv_l_minus_5nm.cdl", "MP", "L")])
def test_size_one_grid_step_off_fails_as_property_error(inv_gds, tmp_path, case, dev, param):
    """W or L one 5 nm grid step above or below the drawn size: a property error on that device
    alone, in that parameter (the deck compares sizes with no tolerance)."""
    res = lvs.run(inv_gds, CASES / case, TOP, tmp_path / "run", PINS)
    assert res["passed"] is False and res["match"] is False
    assert res["port_order_ok"] is True and "error" not in res["details"]
    devs = res["details"]["property_error_devices"]
    assert [d["reference"] for d in devs] == [dev], res["details"]
    lay, ref = devs[0]["layout_sizes"], devs[0]["reference_sizes"]
    assert abs(lay[param] - ref[param]) == pytest.approx(0.005)
    other = "L" if param == "W" else "W"
    assert lay[other] == ref[other]


def test_swapped_ports_pass_the_deck_but_fail_port_order(inv_gds, tmp_path):
    res = lvs.run(inv_gds, CASES / "inv_ports_swapped.cdl", TOP, tmp_path / "run", PINS)
    assert res["match"] is True          # the deck pairs top-level pins by name
    assert res["port_order_ok"] is False
    assert res["passed"] is False
    assert "0:y!=a" in res["details"]["port_order"]
    assert res["details"]["port_order_diff"] == [[0, "y", "a"], [1, "a", "y"]]


def test_shorted_pins_fail(tmp_path):
    gds = tiny.draw_inv_short(tmp_path / "inv.gds", "a", "y")
    res = lvs.run(gds, CASES / "inv.cdl", TOP, tmp_path / "run", PINS)
    assert res["passed"] is False and res["match"] is False
    assert res["details"]["log_verdict"] == "mismatch"
    assert res["details"]["joined_pins"] == [["a", "y"]]
    assert res["details"]["property_errors"] == []      # sizes agree; connections do not
    assert any("net a,y" in p for p in res["details"]["problems"]), res["details"]


def test_opened_net_fails(tmp_path):
    gds = tiny.draw_inv_open(tmp_path / "inv.gds", "a")
    res = lvs.run(gds, CASES / "inv.cdl", TOP, tmp_path / "run", PINS)
    assert res["passed"] is False and res["match"] is False
    assert res["details"]["log_verdict"] == "mismatch"
    assert any("unpaired pin - / A" in p for p in res["details"]["problems"]), res["details"]
    assert res["details"]["unpaired_pins"] == {"layout": [], "reference": ["A"]}


def test_subcircuit_calls_in_reference_fail(inv_gds, tmp_path):
    res = lvs.run(inv_gds, CASES / "inv_xcalls.cdl", TOP, tmp_path / "run", PINS)
    assert res["passed"] is False and res["match"] is False


def test_missing_klayout_fails(inv_gds, tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    res = lvs.run(inv_gds, CASES / "inv.cdl", TOP, tmp_path / "run", PINS)
    assert res["passed"] is False and res["match"] is False
    assert "klayout" in res["details"]["error"]


def test_missing_inputs_fail(inv_gds, tmp_path):
    res = lvs.run(tmp_path / "none.gds", CASES / "inv.cdl", TOP, tmp_path / "r1", PINS)
    assert res["passed"] is False and "error" in res["details"]
    res = lvs.run(inv_gds, tmp_path / "none.cdl", TOP, tmp_path / "r2", PINS)
    assert res["passed"] is False and res["port_order_ok"] is False


# ---------------------------------------------------------------- broken outputs

def _copy(match_run, inv_gds, tmp_path):
    _, run = match_run
    dst = tmp_path / "run"
    shutil.copytree(run, dst)
    return lvs.outputs(inv_gds, dst)


def test_copied_match_reads_as_match(match_run, inv_gds, tmp_path):
    log, db = _copy(match_run, inv_gds, tmp_path)
    match, det = lvs.read_verdict(log, db, TOP)
    assert match is True and det["xref_verdict"] == "match"


def test_removed_database_fails(match_run, inv_gds, tmp_path):
    log, db = _copy(match_run, inv_gds, tmp_path)
    db.unlink()
    with pytest.raises(lvs.LvsError, match="no LVS database"):
        lvs.read_verdict(log, db, TOP)


def test_removed_log_fails(match_run, inv_gds, tmp_path):
    log, db = _copy(match_run, inv_gds, tmp_path)
    log.unlink()
    with pytest.raises(lvs.LvsError, match="no LVS log"):
        lvs.read_verdict(log, db, TOP)


def test_truncated_log_fails(match_run, inv_gds, tmp_path):
    log, db = _copy(match_run, inv_gds, tmp_path)
    text = log.read_text()
    cut = text.index(lvs.MATCH_LINE)
    log.write_text(text[:cut])                       # stops before the verdict
    with pytest.raises(lvs.LvsError, match="0 match and 0 mismatch"):
        lvs.read_verdict(log, db, TOP)
    log.write_text(text[: cut + len(lvs.MATCH_LINE)])  # verdict, but no completion line
    with pytest.raises(lvs.LvsError, match="completion"):
        lvs.read_verdict(log, db, TOP)


def test_log_with_both_verdicts_fails(match_run, inv_gds, tmp_path):
    log, db = _copy(match_run, inv_gds, tmp_path)
    log.write_text(log.read_text() + "\nERROR : Netlists don't match\n")
    with pytest.raises(lvs.LvsError, match="exactly one"):
        lvs.read_verdict(log, db, TOP)


def test_log_match_with_mismatching_database_fails(match_run, inv_gds, tmp_path):
    """The log says match but the database is that of a W mismatch: the pair disagrees -> fail."""
    log, db = _copy(match_run, inv_gds, tmp_path)
    other = lvs.run(inv_gds, CASES / "inv_w_plus_5nm.cdl", TOP, tmp_path / "w", PINS)
    assert other["match"] is False
    shutil.copy(lvs.outputs(inv_gds, tmp_path / "w")[1], db)
    match, det = lvs.read_verdict(log, db, TOP)
    assert match is False and det["disagreement"]


@pytest.mark.parametrize("cut", [0.5, 0.9])
def test_truncated_database_fails(match_run, inv_gds, tmp_path, cut):
    log, db = _copy(match_run, inv_gds, tmp_path)
    text = db.read_text()
    db.write_text(text[: int(len(text) * cut)])
    with pytest.raises(lvs.LvsError):
        lvs.read_verdict(log, db, TOP)


def test_garbled_database_fails(match_run, inv_gds, tmp_path):
    log, db = _copy(match_run, inv_gds, tmp_path)
    db.write_text(db.read_text().replace("(", "<", 7))
    with pytest.raises(lvs.LvsError):
        lvs.read_verdict(log, db, TOP)


def test_black_box_named_in_log_fails(match_run, inv_gds, tmp_path):
    log, db = _copy(match_run, inv_gds, tmp_path)
    log.write_text(log.read_text() + "\nWARNING: circuit foo is a black box\n")
    match, det = lvs.read_verdict(log, db, TOP)
    assert match is False and "black_box" in det


# ---------------------------------------------------------------- port order

def test_subckt_ports_reads_continuation_lines_and_drops_parameters():
    text = ".SUBCKT inv a y\n+ vdd vss w=1\nM1 y a vss vss sg13_lv_nmos w=1u l=1u\n.ENDS\n"
    assert lvs.subckt_ports(text, "inv") == ["a", "y", "vdd", "vss"]


def test_subckt_missing_or_twice_fails():
    with pytest.raises(lvs.LvsError, match="no .subckt"):
        lvs.subckt_ports(".subckt other a b\n.ends\n", "inv")
    with pytest.raises(lvs.LvsError, match="2 times"):
        lvs.subckt_ports(".subckt inv a\n.ends\n.subckt inv a\n.ends\n", "inv")


def test_port_order_cases(tmp_path):
    f = tmp_path / "n.cdl"
    f.write_text(".subckt inv a y vdd vss\n.ends\n")
    assert lvs.port_order(f, "inv", PINS)[0] is True
    f.write_text(".subckt inv a y vss vdd\n.ends\n")
    ok, msg = lvs.port_order(f, "inv", PINS)
    assert ok is False and "2:vss!=vdd" in msg
    f.write_text(".subckt inv a y vdd\n.ends\n")
    assert lvs.port_order(f, "inv", PINS)[0] is False
    f.write_text(".subckt inv a y vdd vss extra\n.ends\n")
    assert lvs.port_order(f, "inv", PINS)[0] is False
    assert lvs.port_order(tmp_path / "none.cdl", "inv", PINS)[0] is False


def test_block_pin_order_is_read_from_block_yaml():
    pins = lvs.block_pins("ota")
    assert pins[:4] == ["inp", "inn", "outp", "outn"] and "vdd" in pins and "vss" in pins


def test_step_without_inputs_fails_and_writes_verdict(tmp_path, monkeypatch):
    monkeypatch.setenv("OXSTEP_BUILD", str(tmp_path))
    assert lvs.step("ota") == 1
    res = json.loads((tmp_path / "ota" / "lvs" / "lvs.json").read_text())
    assert res["passed"] is False and res["match"] is False


def test_step_on_other_files_leaves_the_blocks_verdict_as_it_was(inv_gds, tmp_path, monkeypatch):
    """A block 'inv' in a copied blocks folder: its own files are judged into build/inv/lvs with
    their SHA-256; a run on another netlist (LVS_NETLIST=) goes to build/inv/override/lvs/."""
    blocks = tmp_path / "blocks"
    (blocks / "inv").mkdir(parents=True)
    (blocks / "inv" / "block.yaml").write_text("block: inv\nsubckt: inv\npins: [a, y, vdd, vss]\n")
    monkeypatch.setenv("OXSTEP_BLOCKS", str(blocks))
    monkeypatch.setenv("OXSTEP_BUILD", str(tmp_path / "build"))
    b = tmp_path / "build" / "inv"
    b.mkdir(parents=True)
    shutil.copy(inv_gds, b / "inv.gds")
    shutil.copy(CASES / "inv.cdl", b / "inv.cdl")
    assert lvs.step("inv") == 0
    own = (b / "lvs" / "lvs.json").read_text()
    res = json.loads(own)
    assert res["block"] == "inv" and res["override"] is False
    assert res["gds_sha256"] == kit.sha256(b / "inv.gds")
    assert res["netlist_sha256"] == kit.sha256(b / "inv.cdl")
    assert lvs.step("inv", lvs_netlist=str(CASES / "inv_w_plus_5nm.cdl")) == 1
    over = json.loads((b / "override" / "lvs" / "lvs.json").read_text())
    assert over["override"] is True and over["netlist_sha256"] == kit.sha256(CASES / "inv_w_plus_5nm.cdl")
    assert (b / "lvs" / "lvs.json").read_text() == own


# ---------------------------------------------------------------- rppd

@pytest.fixture(scope="module")
def rppd_gds(tmp_path_factory):
    return rppd_layout.draw(tmp_path_factory.mktemp("lvs_rppd") / "rtest.gds")


def _rppd_run(gds, cdl, run):
    return lvs.run(gds, cdl, rppd_layout.TOP, run, rppd_layout.PINS)


def test_rppd_matching_passes(rppd_gds, tmp_path):
    res = _rppd_run(rppd_gds, CASES / "rppd.cdl", tmp_path / "run")
    assert res["passed"] is True, res["details"]
    assert res["details"]["property_errors"] == [] and res["details"]["problems"] == []
    assert res["details"]["devices"] == {"layout": 3, "reference": 3}


def _property_error_alone(res, dev, param):
    assert res["passed"] is False and res["match"] is False
    det = res["details"]
    assert det["log_verdict"] == "mismatch" and "error" not in det and "repair_error" not in det
    devs = det["property_error_devices"]
    assert [d["reference"] for d in devs] == [dev], det
    assert devs[0]["differs"] == [param], devs
    assert not any("unpaired device" in p for p in det["problems"]), det["problems"]
    ok, why = faults.lvs_property_error(res, {"device": dev, "param": param}, None)
    assert ok is True, why
    return devs[0]


@pytest.mark.parametrize("case,dev,param,delta", [
    ("rppd_r1_w_plus_5nm.cdl", "R1", "W", 0.005), ("rppd_r1_w_minus_5nm.cdl", "R1", "W", 0.005),
    ("rppd_r1_l_plus_5nm.cdl", "R1", "L", 0.005), ("rppd_r1_l_minus_5nm.cdl", "R1", "L", 0.005),
    ("rppd_r2_l_plus_5nm.cdl", "R2", "L", 0.005),
    ("rppd_r1_b_plus_1.cdl", "R1", "B", 1), ("rppd_r2_b_plus_1.cdl", "R2", "B", 1)])
def test_rppd_parameter_off_fails_as_property_error_on_that_resistor(rppd_gds, tmp_path, case, dev,
                                                                     param, delta):
    """The deck leaves such a resistor unpaired (its nets and pins too); lvs.py pairs it by its
    connections and names the differing parameter."""
    res = _rppd_run(rppd_gds, CASES / case, tmp_path / "run")
    d = _property_error_alone(res, dev, param)
    assert d["paired_by"] == "topology, parameters ignored"
    assert abs(d["layout_sizes"][param] - d["reference_sizes"][param]) == pytest.approx(delta)
    for other in set(d["layout_sizes"]) - {param}:
        assert d["layout_sizes"][other] == d["reference_sizes"][other]


@pytest.mark.parametrize("w,passes", [("1.0000012u", False), ("0.9999988u", False),
                                      ("1.0000008u", True), ("0.9999992u", True)])
def test_rppd_w_tolerance_of_the_deck_both_sides(rppd_gds, tmp_path, w, passes):
    """KLayout's default relative tolerance (1e-6 of the mean) applies to rppd's w: 1.2e-6 off
    fails on either side, 0.8e-6 passes."""
    cdl = tmp_path / "r.cdl"
    text = (CASES / "rppd.cdl").read_text()
    assert "RR1 r1a r1b vss rppd w=1u " in text
    cdl.write_text(text.replace("RR1 r1a r1b vss rppd w=1u ", f"RR1 r1a r1b vss rppd w={w} "))
    res = _rppd_run(rppd_gds, cdl, tmp_path / "run")
    if passes:
        assert res["passed"] is True, res["details"]
    else:
        _property_error_alone(res, "R1", "W")


def test_bent_rppd_in_the_pcells_terms_fails(rppd_gds, tmp_path):
    """The PCell's w=1u l=10u b=1 (ps 0.18u by default) as the netlist line: the deck measures
    l = 11u (stripe + w) and ps = 0.18u, so l and ps differ."""
    res = _rppd_run(rppd_gds, CASES / "rppd_r2_pcell_terms.cdl", tmp_path / "run")
    assert res["passed"] is False
    devs = res["details"]["property_error_devices"]
    assert [d["reference"] for d in devs] == ["R2"] and devs[0]["differs"] == ["L", "PS"], devs
    assert devs[0]["layout_sizes"]["L"] == 11.0 and devs[0]["layout_sizes"]["PS"] == 0.18


def test_rppd_drawn_one_grid_step_wider_is_a_property_error_on_its_w(tmp_path):
    gds = rppd_layout.draw(tmp_path / "rtest.gds", res={"R1": {"w": 1.005}})
    res = _rppd_run(gds, CASES / "rppd.cdl", tmp_path / "run")
    d = _property_error_alone(res, "R1", "W")
    assert d["layout_sizes"]["W"] == 1.005 and d["reference_sizes"]["W"] == 1.0


def test_rppd_on_other_nets_and_other_w_is_no_property_error(rppd_gds, tmp_path):
    """R1 given another w and one end on another pin: connections differ too, so it stays an
    unpaired device, not a property error."""
    cdl = tmp_path / "r.cdl"
    text = (CASES / "rppd.cdl").read_text()
    cdl.write_text(text.replace("RR1 r1a r1b vss rppd w=1u ", "RR1 r1a r2b vss rppd w=1.005u "))
    res = _rppd_run(rppd_gds, cdl, tmp_path / "run")
    assert res["passed"] is False and res["match"] is False
    assert res["details"]["property_error_devices"] == []
    assert any("unpaired device" in p and "R1" in p for p in res["details"]["problems"]), res["details"]
