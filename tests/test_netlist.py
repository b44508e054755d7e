"""oxstep/netlist.py: both netlist forms from the OTA's device list; failures on a missing template,
a sizing error, a pin left unconnected, and a template whose .subckt line differs from block.yaml."""
import importlib.util
import re
import shutil
import sys
from pathlib import Path

import pytest
import yaml

from oxstep import kit, netlist

REPO = Path(__file__).resolve().parent.parent
PINS = yaml.safe_load((REPO / "blocks" / "ota" / "block.yaml").read_text())["pins"]


def sizing():
    spec = importlib.util.spec_from_file_location("ota_sizing_t", REPO / "blocks/ota/sizing.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def subckt_line(text):
    lines = [l for l in text.splitlines() if l.lower().startswith(".subckt")]
    assert len(lines) == 1
    return lines[0].split()


def test_both_forms_list_the_declared_pins_in_order():
    out = netlist.render("ota")
    for form in ("spice", "cdl"):
        parts = subckt_line(out[form])
        assert parts[1] == "ota" and parts[2:] == PINS


def test_spice_form_uses_kit_subcircuits_and_cdl_element_letters():
    devs = sizing().devices()
    out = netlist.render("ota")
    sp = [l.split() for l in out["spice"].splitlines() if l and l[0] in "XMC"]
    cdl = [l.split() for l in out["cdl"].splitlines() if l and l[0] in "XMC"]
    assert len(sp) == len(devs) == len(cdl)
    for d, s, c in zip(devs, sp, cdl):
        if d["kind"] == "cmim":
            assert s[0] == "X" + d["name"] and s[3] == "cap_cmim" and s[1:3] == [d["nets"]["top"], d["nets"]["bot"]]
            assert c[0] == "C" + d["name"] and c[3] == "cap_cmim"
        else:
            model = f"sg13_lv_{d['kind']}"
            nets = [d["nets"][k] for k in "dgsb"]
            assert s[0] == "X" + d["name"] and s[1:5] == nets and s[5] == model
            assert c[0] == "M" + d["name"] and c[1:5] == nets and c[5] == model
            assert f"ng={d['ng']}" in s and f"ng={d['ng']}" in c
            assert "m=1" in c and not any(p.startswith("m=") for p in s)
        for line in (s, c):
            params = dict(p.split("=") for p in line if "=" in p)
            assert float(params["w"].rstrip("u")) == pytest.approx(d["w_um"], abs=1e-9)
            assert float(params["l"].rstrip("u")) == pytest.approx(d["l_um"], abs=1e-9)


def test_step_writes_both_files_into_the_build_dir(tmp_path, monkeypatch):
    monkeypatch.setenv("OXSTEP_BUILD", str(tmp_path / "build"))
    assert netlist.step("ota") == 0
    sp = (tmp_path / "build" / "ota" / "ota.spice").read_text()
    cdl = (tmp_path / "build" / "ota" / "ota.cdl").read_text()
    assert subckt_line(sp)[2:] == PINS and subckt_line(cdl)[2:] == PINS


@pytest.fixture
def block_copy(tmp_path, monkeypatch):
    """A copy of blocks/ota that netlist reads in place of the repository's."""
    root = tmp_path / "blocks"
    shutil.copytree(REPO / "blocks" / "ota", root / "ota")
    monkeypatch.setattr(netlist, "block_dir", lambda b: root / b)
    monkeypatch.setenv("OXSTEP_BUILD", str(tmp_path / "build"))
    return root / "ota"


def test_missing_template_fails(block_copy):
    (block_copy / "ota.cdl.j2").unlink()
    assert netlist.step("ota") != 0
    assert not (kit.build_root() / "ota" / "ota.cdl").exists()


def test_sizing_error_fails(block_copy):
    p = block_copy / "sizing.py"
    p.write_text(p.read_text().replace('"tail":  (12.0, 1.0, 2)', '"tail":  (12.0, 0.1, 2)'))
    assert '(12.0, 0.1, 2)' in p.read_text()
    assert netlist.step("ota") != 0


def test_narrow_finger_fails(block_copy):
    p = block_copy / "sizing.py"
    p.write_text(p.read_text().replace("SWITCH = (0.3, 0.13, 1)", "SWITCH = (0.3, 0.13, 3)"))
    assert netlist.step("ota") != 0


def test_unconnected_pin_fails(block_copy):
    y = block_copy / "block.yaml"
    y.write_text(y.read_text().replace("vss, cmfb]", "vss, cmfb, spare]"))
    assert netlist.step("ota") != 0


def test_template_with_swapped_ports_fails(block_copy):
    p = block_copy / "ota.spice.j2"
    p.write_text(p.read_text().replace("{{ pins | join(' ') }}", "outn outp {{ pins[:2] | join(' ') }} {{ pins[4:] | join(' ') }}"))
    assert netlist.step("ota") != 0


def test_missing_sizing_fails(block_copy):
    (block_copy / "sizing.py").unlink()
    assert netlist.step("ota") != 0


def test_cdl_with_swapped_ports_is_written_and_refused(block_copy):
    p = block_copy / "ota.cdl.j2"
    p.write_text(p.read_text().replace("{{ pins | join(' ') }}",
                                       "{{ ([pins[1], pins[0]] + pins[2:]) | join(' ') }}"))
    assert netlist.step("ota") == 1
    cdl = (kit.build_root() / "ota" / "ota.cdl").read_text()
    assert subckt_line(cdl)[2:4] == [PINS[1], PINS[0]]
