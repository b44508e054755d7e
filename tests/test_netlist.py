"""oxstep/netlist.py: both netlist forms from the OTA's device list; failures, each for its reason,
on a missing template, a sizing error, a pin left unconnected, a template whose .subckt line
differs from block.yaml, and any element that is not one of the kit's devices (an ideal element
planted in a copy of the block)."""
import importlib.util
import json
import shutil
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
    """A copy of blocks/ota that netlist reads in place of the repository's (OXSTEP_BLOCKS)."""
    root = tmp_path / "blocks"
    shutil.copytree(REPO / "blocks" / "ota", root / "ota")
    monkeypatch.setenv("OXSTEP_BLOCKS", str(root))
    monkeypatch.setenv("OXSTEP_BUILD", str(tmp_path / "build"))
    return root / "ota"


def _edit(path, old, new):
    text = path.read_text()
    assert old in text, old
    path.write_text(text.replace(old, new))


def test_missing_template_fails(block_copy, capsys):
    (block_copy / "ota.cdl.j2").unlink()
    assert netlist.step("ota") == 1
    assert "missing template blocks/ota/ota.cdl.j2" in capsys.readouterr().out
    assert not (kit.build_root() / "ota" / "ota.cdl").exists()


def test_sizing_error_fails(block_copy, capsys):
    _edit(block_copy / "sizing.py", '"tail":  (12.0, 1.0, 2)', '"tail":  (12.0, 0.1, 2)')
    assert netlist.step("ota") == 1
    assert "sizing error" in capsys.readouterr().out


def test_narrow_finger_fails(block_copy, capsys):
    _edit(block_copy / "sizing.py", "SWITCH_N = (switch_width(4), SWITCH_L_UM, 1)",
          "SWITCH_N = (switch_width(4), SWITCH_L_UM, 5)")
    assert netlist.step("ota") == 1
    assert "finger width" in capsys.readouterr().out


def test_unconnected_pin_fails(block_copy, capsys):
    _edit(block_copy / "block.yaml", "vss, cmfb]", "vss, cmfb, spare]")
    assert netlist.step("ota") == 1
    assert "pins connected to no device: ['spare']" in capsys.readouterr().out


def test_template_with_swapped_ports_fails(block_copy, capsys):
    _edit(block_copy / "ota.spice.j2", "{{ pins | join(' ') }}",
          "outn outp {{ pins[:2] | join(' ') }} {{ pins[4:] | join(' ') }}")
    assert netlist.step("ota") == 1
    assert "ota.spice.j2: .subckt pins" in capsys.readouterr().out


def test_missing_sizing_fails(block_copy, capsys):
    (block_copy / "sizing.py").unlink()
    assert netlist.step("ota") == 1
    assert "sizing.py" in capsys.readouterr().out


def test_cdl_with_swapped_ports_is_written_and_refused(block_copy):
    _edit(block_copy / "ota.cdl.j2", "{{ pins | join(' ') }}",
          "{{ ([pins[1], pins[0]] + pins[2:]) | join(' ') }}")
    assert netlist.step("ota") == 1
    cdl = (kit.build_root() / "ota" / "ota.cdl").read_text()
    assert subckt_line(cdl)[2:4] == [PINS[1], PINS[0]]


# ---------------------------------------------------------------- nothing but kit devices

@pytest.mark.parametrize("form,template,line", [
    ("spice", "ota.spice.j2", "Eideal outp 0 inp inn 1000"),        # controlled source
    ("spice", "ota.spice.j2", "Gideal outp 0 inp inn 1m"),
    ("spice", "ota.spice.j2", "Bideal outp 0 v=v(inp)"),            # behavioural source
    ("spice", "ota.spice.j2", "Vbias vbp 0 0.6"),
    ("spice", "ota.spice.j2", "Iideal vdd ibias 10u"),
    ("spice", "ota.spice.j2", "Rideal outp outn 1meg"),             # an R with a value
    ("spice", "ota.spice.j2", "Cideal outp 0 100f"),
    ("spice", "ota.spice.j2", "Lideal outp 0 1u"),
    ("spice", "ota.spice.j2", "Xsw outp outn phi1 idealswitch"),    # a call of another subcircuit
    ("spice", "ota.spice.j2", "Sideal outp outn phi1 0 swmod"),     # an ideal switch
    ("spice", "ota.spice.j2", ".model swmod sw vt=0.6"),
    ("cdl", "ota.cdl.j2", "Rideal outp outn 1meg"),
    ("cdl", "ota.cdl.j2", "MM99 outp inp vss vss nmos w=1u l=1u"),  # not the kit's model
    ("cdl", "ota.cdl.j2", "XM99 outp inp vss vss sg13_lv_nmos w=1u l=1u"),  # X in the LVS form
])
def test_an_ideal_element_planted_in_a_copy_fails(block_copy, capsys, form, template, line):
    _edit(block_copy / template, "{% endfor -%}\n", "{% endfor -%}\n" + line + "\n")
    assert netlist.step("ota") == 1
    out = capsys.readouterr().out
    assert "not a kit device" in out and line in out, out


def test_the_blocks_netlists_hold_kit_devices_only():
    out = netlist.render("ota")
    for form, text in out.items():
        assert netlist.foreign_elements(text, "ota", form) == []


@pytest.mark.parametrize("text,bad", [
    (".subckt t a b\nX1 a b cap_cmim w=1u l=1u\n.ends\n", []),
    (".subckt t a b\nX1 a b cap_cmim w=1u l=1u\n.ends\n.end\n", []),
    ("* c\n.subckt t a b\n* c\nX1 a b\n+ cap_cmim w=1u l=1u\n.ends\n", []),
    (".subckt t a b\nX1 a b cap_cmim w=1u l=1u\n.ends\nV1 a 0 1\n", ["V1 a 0 1"]),
    ("V1 a 0 1\n.subckt t a b\n.ends\n", ["V1 a 0 1"]),
    (".subckt t a b\n.include x.spice\n.ends\n", [".include x.spice"]),
    (".subckt u a b\n.ends\n", [".subckt u a b"]),
    (".subckt t a b\n.ends\n.subckt t a b\n.ends\n", [".subckt t a b"]),
    ("", ["no .subckt t"]),
])
def test_foreign_elements_cases(text, bad):
    assert netlist.foreign_elements(text, "t", "spice") == bad


# ---------------------------------------------------------------- instances of a used block

LEAF_PINS = ["a", "b", "vss"]
TOP_DEVICES = [
    {"name": "C1", "kind": "cmim", "w_um": 5.0, "l_um": 5.0, "nets": {"top": "x", "bot": "y"}},
    {"name": "L1", "kind": "block", "block": "leaf", "pins": LEAF_PINS,
     "nets": {"a": "x", "b": "y", "vss": "vss"}},
]
SIZING_FROM_JSON = ('"""Test input: the devices of a made-up block, read from devices.json."""\n'
                    "import json\nfrom pathlib import Path\n\n\ndef devices():\n"
                    '    return json.loads((Path(__file__).parent / "devices.json").read_text())\n')


@pytest.fixture
def pair(tmp_path, monkeypatch):
    """Made-up blocks `leaf` and `top` (top uses leaf; B3's templates), read through OXSTEP_BLOCKS."""
    root = tmp_path / "blocks"
    (root / "leaf").mkdir(parents=True)
    (root / "leaf" / "block.yaml").write_text("# test input\nblock: leaf\nsubckt: leaf\n"
                                              f"pins: [{', '.join(LEAF_PINS)}]\n")
    top = root / "top"
    top.mkdir()
    (top / "block.yaml").write_text("# test input\nblock: top\nsubckt: top\npins: [x, y, vss]\n"
                                    "uses: [leaf]\n")
    (top / "sizing.py").write_text(SIZING_FROM_JSON)
    (top / "devices.json").write_text(json.dumps(TOP_DEVICES))
    for form in ("spice", "cdl"):
        shutil.copy(REPO / "blocks" / "biquad" / f"biquad.{form}.j2", top / f"top.{form}.j2")
    monkeypatch.setenv("OXSTEP_BLOCKS", str(root))
    monkeypatch.setenv("OXSTEP_BUILD", str(tmp_path / "build"))
    return top


def _devices(top, fn):
    devs = json.loads((top / "devices.json").read_text())
    fn(devs)
    (top / "devices.json").write_text(json.dumps(devs))


def test_instance_of_a_used_block_is_accepted(pair):
    assert netlist.used_instances("top") == {"leaf": 3}
    out = netlist.render("top")
    for form, text in out.items():
        assert "XL1 x y vss leaf" in text.splitlines()
        assert netlist.foreign_elements(text, "top", form, {"leaf": 3}) == []
        # without the used blocks, the instance is foreign
        assert netlist.foreign_elements(text, "top", form) == ["XL1 x y vss leaf"]
    assert netlist.step("top") == 0


@pytest.mark.parametrize("form", ["spice", "cdl"])
@pytest.mark.parametrize("line,ok", [
    ("XL1 x y vss leaf", True),
    ("XL1 x y leaf", False),                 # a pin too few
    ("XL1 x y vss vss leaf", False),         # a pin too many
    ("XL1 x y vss stem", False),             # a subcircuit not used
    ("XL1 x y vss leaf m=2", False),         # a parameter on the instance
    ("L1 x y vss leaf", False),              # not an instance line
    ("XL1", False),
])
def test_foreign_elements_instances(form, line, ok):
    text = f".subckt top x y vss\n{line}\n.ends top\n"
    assert netlist.foreign_elements(text, "top", form, {"leaf": 3}) == ([] if ok else [line])


@pytest.mark.parametrize("line", ["XL2 x y leaf", "XL2 x y vss vss leaf", "XL2 x y vss stem"])
def test_instance_planted_in_a_template_fails(pair, capsys, line):
    _edit(pair / "top.spice.j2", "{% endfor -%}\n", "{% endfor -%}\n" + line + "\n")
    assert netlist.step("top") == 1
    out = capsys.readouterr().out
    assert "not a kit device" in out and line in out, out


@pytest.mark.parametrize("fn,why", [
    (lambda d: d[1].__setitem__("block", "stem"), "does not use"),
    (lambda d: d[1].__setitem__("block", "top"), "does not use"),
    (lambda d: d[1].pop("block"), "does not use"),
    (lambda d: d[1].__setitem__("pins", ["a", "b"]), "differ from"),
    (lambda d: d[1].__setitem__("pins", ["a", "b", "vss", "vdd"]), "differ from"),
    (lambda d: d[1].__setitem__("pins", ["b", "a", "vss"]), "differ from"),
    (lambda d: d[1].__setitem__("nets", {"b": "y", "a": "x", "vss": "vss"}), "differ from"),
    (lambda d: d[1].__setitem__("nets", {"a": "x", "b": "y", "vss": "vss", "vdd": "x"}), "differ from"),
])
def test_render_refuses_a_block_instance(pair, capsys, fn, why):
    _devices(pair, fn)
    with pytest.raises(netlist.NetlistError, match=why):
        netlist.render("top")
    assert netlist.step("top") == 1
    assert why in capsys.readouterr().out


def test_render_refuses_an_instance_of_a_block_whose_pins_changed(pair):
    leaf = pair.parent / "leaf" / "block.yaml"
    leaf.write_text(leaf.read_text().replace("pins: [a, b, vss]", "pins: [a, b, vdd, vss]"))
    with pytest.raises(netlist.NetlistError, match="differ from blocks/leaf/block.yaml"):
        netlist.render("top")


def test_render_refuses_a_use_of_a_missing_block(pair):
    shutil.rmtree(pair.parent / "leaf")
    with pytest.raises(netlist.NetlistError):
        netlist.render("top")
    with pytest.raises(netlist.NetlistError):
        netlist.used_instances("top")


def test_the_biquads_ota_instances_are_accepted():
    """B3's netlists: kit devices and instances of the OTA it uses, with the OTA's pin count."""
    inst = netlist.used_instances("biquad")
    assert inst == {"ota": len(PINS)}
    out = netlist.render("biquad")
    for form, text in out.items():
        lines = [l for l in text.splitlines() if l.split() and l.split()[-1] == "ota"]
        assert len(lines) == 2, lines
        assert netlist.foreign_elements(text, "biquad", form, inst) == []
        assert sorted(netlist.foreign_elements(text, "biquad", form)) == sorted(lines)
