"""oxstep/bench.py failure cases: a missing netlist (schematic or extracted, the block's own or that
of a block its benches use), no ngspice on PATH,
garbled or error-reporting ngspice output, missing waveform files, an unknown corner; a failed corner
leaves no result file behind. Fast: a fake ngspice stands in where the real one is not needed."""
import json
import os
import stat

import pytest

from oxstep import bench, netlist

TT = "mos_tt-cap_typ-res_typ"


@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.setenv("OXSTEP_BUILD", str(tmp_path / "build"))
    return tmp_path / "build"


def fake_ngspice(tmp_path, monkeypatch, body):
    bindir = tmp_path / "fakebin"
    bindir.mkdir()
    exe = bindir / "ngspice"
    exe.write_text("#!/bin/sh\n" + body + "\n")
    exe.chmod(exe.stat().st_mode | stat.S_IEXEC)
    # the fake first, then the PATH the tests run with (for sh)
    monkeypatch.setenv("PATH", str(bindir) + os.pathsep + os.environ.get("PATH", ""))
    return exe


def test_missing_schematic_netlist_fails(build, capsys):
    assert bench.step("ota", source="schematic", form="short", only=[TT]) != 0
    assert "missing netlist" in capsys.readouterr().out


def test_missing_extracted_netlist_fails_clearly(build, capsys):
    assert netlist.step("ota") == 0
    assert bench.step("ota", source="extracted", form="short", only=[TT]) != 0
    out = capsys.readouterr().out
    assert "pex" in out and "missing netlist" in out


def test_missing_netlist_of_a_used_block_fails(build, capsys):
    """The OTA's ac_iref bench instantiates B1 (block.yaml uses: [iref]): without B1's netlist the
    step fails before any run and writes no result."""
    assert netlist.step("ota") == 0
    assert bench.step("ota", source="schematic", form="short", only=[TT]) != 0
    out = capsys.readouterr().out
    assert "missing netlist" in out and "iref" in out
    assert not (build / "ota" / "results" / "schematic" / f"{TT}.json").exists()


def _netlists():
    """The OTA's netlist and that of the block its benches use (B1)."""
    assert netlist.step("iref") == 0
    assert netlist.step("ota") == 0


def test_unknown_source_fails(build):
    assert netlist.step("ota") == 0
    assert bench.step("ota", source="layout", form="short", only=[TT]) != 0


def test_corner_not_in_form_fails(build, capsys):
    _netlists()
    assert bench.step("ota", form="short", only=["mos_sf-cap_typ-res_typ"]) != 0
    assert "corners not in form" in capsys.readouterr().out


def test_no_ngspice_on_path_fails(build, tmp_path, monkeypatch, capsys):
    _netlists()
    empty = tmp_path / "emptybin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    assert bench.step("ota", form="short", only=[TT]) != 0
    assert "ngspice" in capsys.readouterr().out


@pytest.mark.parametrize("body", [
    'echo "RESULT dc_gain_db abc"; exit 0',                         # unparsable value
    'echo "RESULT dc_gain_db 63 extra"; exit 0',                    # garbled line
    'echo "RESULT dc_gain_db nan"; exit 0',                         # not finite
    'echo "Error: no such vector vod"; echo "RESULT dc_gain_db 63"; exit 0',   # error reported
    'echo "RESULT dc_gain_db 63"; exit 1',                          # non-zero exit
    'echo "doAnalyses: TRAN:  Timestep too small"; exit 0',
    'exit 0',                                                       # prints nothing
])
def test_garbled_or_failing_ngspice_fails_and_leaves_no_result(build, tmp_path, monkeypatch, body):
    _netlists()
    stale = build / "ota" / "results" / "schematic" / f"{TT}.json"
    stale.parent.mkdir(parents=True, exist_ok=True)
    stale.write_text(json.dumps({"figures": {"dc_gain_db": 99.0}}))
    fake_ngspice(tmp_path, monkeypatch, body)
    assert bench.step("ota", form="short", only=[TT]) != 0
    assert not stale.exists()


def test_results_without_waveforms_fail(build, tmp_path, monkeypatch, capsys):
    """Every RESULT a bench could print, the operating point's output common mode at vcm and the
    swing points readable, but no wrdata file: the figures fail on the missing waveform."""
    _netlists()
    vcm = bench.load_sizing("ota").bench_context()["vcm"]
    lines = ["RESULT %s 1.0" % n for n in (
        "dc_gain_db", "ugf_mhz", "phase_margin_deg", "pm_beta_deg", "f_beta_mhz",
        "supply_current_ua", "supply_current_tran_ua")]
    lines += [f"RESULT vocm_op {vcm}"]
    n = len(bench.load_sizing("ota").bench_context()["swing_targets"])
    lines += ["RESULT swgain_%d %g" % (i, 60 - 10 * (i // 2)) for i in range(n)]
    lines += ["RESULT swvod_%d %g" % (i, (i + 1) // 2 * 0.1 * (1 if i % 2 else -1)) for i in range(n)]
    fake_ngspice(tmp_path, monkeypatch, "\n".join("echo '%s'" % l for l in lines))
    assert bench.step("ota", form="short", only=[TT]) != 0
    out = capsys.readouterr().out
    assert "figures: cannot read" in out and ".dat" in out, out[-2000:]
    assert not (build / "ota" / "results" / "schematic" / f"{TT}.json").exists()


def test_missing_bench_template_fails(tmp_path, monkeypatch):
    root = tmp_path / "blocks"
    (root / "ota" / "benches").mkdir(parents=True)
    monkeypatch.setattr(bench, "block_dir", lambda b: root / b)
    with pytest.raises(bench.BenchError):
        bench.bench_names("ota")
    with pytest.raises(bench.BenchError):
        bench.render("ota", "ac", {})
