"""Garbled and missing result files of B1 fail the figure check (check.run and check.step read
them from a made-up build/iref in tmp_path, tests/cases/iref/synth.py): never a pass, never a
skip. The block folder read is the real blocks/iref (its datasheet and block.yaml)."""
import json
import math

import pytest

from oxstep import check

from cases.iref import synth

CORNERS = synth.CORNERS
DS = synth.datasheet()
BASE = synth.baseline(DS, synth.sizing())
R3 = synth.r3_figures(DS)


@pytest.fixture
def tree(tmp_path):
    return synth.Tree(tmp_path, BASE)


def _fails_at(tree, source, corner, fids=None):
    """check.run fails with an ERROR verdict (not a pass, not a skip) for each of fids (all
    figures if None) at (source, corner); check.step exits 2 (unreadable, not a pass)."""
    rep = tree.run()
    assert rep["pass"] is False
    assert rep["problems"]
    for f in fids or list(rep["figures"]):
        fr = rep["figures"][f]
        assert fr["pass"] is False, f
        assert fr["verdicts"][source][corner].startswith("ERROR"), (f, fr["verdicts"][source][corner])
        assert fr["values"][source][corner] is None
    assert tree.step() == 2
    assert json.loads((tree.bdir / "check.json").read_text())["pass"] is False
    return rep


def test_tree_passes(tree):
    """The made-up build passes as written (the tests below each change one thing)."""
    rep = tree.run()
    assert rep["pass"], rep["problems"]
    assert set(rep["gates"]) == {"drc", "lvs", "pex", "guardring"}
    assert tree.step() == 0


@pytest.mark.parametrize("source", check.SOURCES)
@pytest.mark.parametrize("fid", [R3[0], R3[-1], "startup_us_ramp10us", "zero_state_ua",
                                 "compliance_margin_mv"])
def test_missing_figure_fails(tree, source, fid):
    """A result without one figure fails that figure at that corner."""
    tree.edit(source, CORNERS[1], lambda d: d["figures"].pop(fid))
    _fails_at(tree, source, CORNERS[1], [fid])


@pytest.mark.parametrize("raw", ["NaN", "Infinity", "-Infinity", "null", '"10.0"', "true", "[10.0]", "{}"])
def test_non_number_fails(tree, raw):
    """An R3 value that is not a finite number (NaN, inf, null, a string, a bool, a list) fails."""
    fid = R3[2]
    p = tree.result_path("extracted", CORNERS[0])
    d = json.loads(p.read_text())
    d["figures"][fid] = "@@"
    text = json.dumps(d).replace('"@@"', raw)
    p.write_text(text)
    _fails_at(tree, "extracted", CORNERS[0], [fid])


@pytest.mark.parametrize("text", ["", "{", '{"block": "iref", "figures": {"iout1_ua_1v2": 10.0,',
                                  "not json", "[]", "null", "\x00\x01"])
def test_garbled_json_fails(tree, text):
    """A result file that is not a JSON mapping fails every figure at that corner."""
    tree.result_path("schematic", CORNERS[2]).write_text(text)
    _fails_at(tree, "schematic", CORNERS[2])


@pytest.mark.parametrize("source", check.SOURCES)
def test_missing_result_file_fails(tree, source):
    """A corner without its result file fails every figure there (not skipped)."""
    tree.result_path(source, CORNERS[0]).unlink()
    _fails_at(tree, source, CORNERS[0])


@pytest.mark.parametrize("key,value", [("block", "ota"), ("block", None), ("corner", CORNERS[1]),
                                       ("corner", "mos_tt-cap_wcs-res_typ"), ("source", "schematic")])
def test_result_naming_another_run_fails(tree, key, value):
    """A result naming another block, corner or source than its place fails there."""
    tree.edit("extracted", CORNERS[2], lambda d: d.__setitem__(key, value))
    _fails_at(tree, "extracted", CORNERS[2])


def test_result_of_another_netlist_fails(tree):
    """A result whose netlist SHA-256 is not the block's netlist's is refused."""
    tree.edit("schematic", CORNERS[0], lambda d: d["run"].__setitem__("netlist_sha256", "0" * 64))
    _fails_at(tree, "schematic", CORNERS[0])


@pytest.mark.parametrize("how", ["key", "nan", "null", "string", "mapping"])
def test_missing_crosscheck_value_fails(tree, how):
    """A missing or non-number cross-check value (or no crosscheck mapping) fails the figure:
    it is never judged as agreeing."""
    fid = R3[1]

    def edit(d):
        if how == "key":
            d["crosscheck"].pop(fid)
        elif how == "mapping":
            d.pop("crosscheck")
        else:
            d["crosscheck"][fid] = {"nan": math.nan, "null": None, "string": "10.0"}[how]
    tree.edit("extracted", CORNERS[1], edit)
    rep = tree.run()
    assert rep["pass"] is False
    figs = list(rep["figures"]) if how == "mapping" else [fid]
    for f in figs:
        fr = rep["figures"][f]
        assert fr["pass"] is False, f
        assert fr["xverdicts"]["extracted"][CORNERS[1]].startswith("ERROR"), f
        assert fr["verdicts"]["extracted"][CORNERS[1]] == "pass"
    assert tree.step() == 2


def test_missing_figures_mapping_fails(tree):
    """A result without its figures mapping fails every figure at that corner."""
    tree.edit("schematic", CORNERS[1], lambda d: d.pop("figures"))
    _fails_at(tree, "schematic", CORNERS[1])


def test_stray_result_of_unknown_corner_fails(tree):
    """A result file for a corner that does not exist is a problem, not ignored."""
    src = tree.result_path("schematic", CORNERS[0])
    (src.parent / "mos_xx-cap_typ-res_typ.json").write_text(src.read_text())
    rep = tree.run()
    assert rep["pass"] is False
    assert any("unknown corner" in p for p in rep["problems"])
