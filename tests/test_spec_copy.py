"""The project's copy of the specification (spec/oxstep.yaml) and oxstep.kit's corners and supply
against the OXSTEP specification; and that a garbled copy or specification fails the comparison."""
import copy
import types

import pytest

from oxstep import kit, specfile


@pytest.fixture(scope="module")
def spec_text():
    if not specfile.SPEC_PATH.is_file():
        raise AssertionError(f"specification missing: {specfile.SPEC_PATH}")
    return specfile.SPEC_PATH.read_text(encoding="utf-8")


@pytest.fixture(scope="module")
def spec(spec_text):
    return specfile.parse_text(spec_text)


@pytest.fixture(scope="module")
def project_copy():
    return specfile.load_copy()


def test_copy_equals_specification(spec, project_copy):
    assert specfile.compare(spec, project_copy) == []


def test_kit_equals_specification(spec):
    assert specfile.compare_kit(spec) == []


def test_every_id_present(spec):
    expect = ([f"B{i}" for i in range(1, 6)] + [f"R{i}" for i in range(1, 7)] + ["S1", "S2"]
              + [f"A{i}" for i in range(1, 4)] + [f"L{i}" for i in range(1, 8)]
              + [f"F{i}" for i in range(1, 9)] + [f"P{i}" for i in range(1, 4)])
    assert sorted(spec["ids"]) == sorted(expect)


def test_limits_as_numbers(project_copy):
    lim = {k: v["limit"] for k, v in project_copy["ids"].items() if "limit" in v}
    got = {k: (v["sense"], v["value"], v["unit"]) for k, v in lim.items()}
    assert got == {"R1": ("max", -50, "dB"), "R2": ("within", 3, "%"), "R3": ("within", 15, "%"),
                   "R4": ("max", 20, "us"), "R5": ("max", 400, "uA"), "R6": ("max", 0.06, "mm2"),
                   "S1": ("max", -60, "dB"), "S2": ("min", 62, "dB")}


def test_conditions(project_copy):
    c = project_copy["conditions"]
    assert project_copy["supply"]["vdd_v"] == 1.2 and project_copy["temperature_c"] == 27
    assert c["R1"]["fclk_mhz"] == 1.6 and c["R1"]["amplitude_v_peak_diff"] == 0.4
    assert c["R3"]["supplies_v"] == [1.08, 1.2, 1.32]
    assert c["R4"]["ramps_us"] == [1, 10] and c["R4"]["band_pct"] == 5
    assert c["A3"]["runs"] == 30
    assert (c["A2"]["tolerance_pct"], c["A2"]["fft_threshold_dbc"], c["A2"]["signature_limit_dbc"]) == (10, -80, -70)
    assert c["R2"]["vref_settings"] == 4 and c["R2"]["tolerance_pct"] == 3


@pytest.mark.parametrize("text,want", [
    ("at most -50 dB", ("max", -50, "dB")),
    ("at least 62 dB", ("min", 62, "dB")),
    ("within 3 %", ("within", 3, "%")),
    ("within ±15 %", ("within", 15, "%")),
    ("within 20 µs", ("max", 20, "us")),
    ("at most 0.06 mm²", ("max", 0.06, "mm2")),
])
def test_parse_limit(text, want):
    lim = specfile.parse_limit(text)
    assert (lim["sense"], lim["value"], lim["unit"]) == want


@pytest.mark.parametrize("text", ["below -50 dB", "at most dB", "within 3 V", ""])
def test_parse_limit_garbled(text):
    with pytest.raises(specfile.SpecError):
        specfile.parse_limit(text)


# --- a garbled copy fails the comparison

def _garble(project_copy, fn):
    c = copy.deepcopy(project_copy)
    fn(c)
    return c


@pytest.mark.parametrize("name,fn", [
    ("limit changed", lambda c: c["ids"]["R5"]["limit"].__setitem__("value", 401)),
    ("limit just tighter", lambda c: c["ids"]["R1"]["limit"].__setitem__("value", -50.001)),
    ("sense flipped", lambda c: c["ids"]["S2"]["limit"].__setitem__("sense", "max")),
    ("unit changed", lambda c: c["ids"]["R6"]["limit"].__setitem__("unit", "um2")),
    ("id missing", lambda c: c["ids"].pop("F7")),
    ("id added", lambda c: c["ids"].__setitem__("R7", {"kind": "figure", "text": "x"})),
    ("text changed", lambda c: c["ids"]["L4"].__setitem__("text", "each layout has few DRC errors")),
    ("corner missing", lambda c: c["corners"]["cornerMOSlv"].remove("mos_sf")),
    ("corner count", lambda c: c["corners"].__setitem__("count", 27)),
    ("CI corner changed", lambda c: c["ci_corners"][1].__setitem__(2, "res_bcs")),
    ("CI corner missing", lambda c: c["ci_corners"].pop()),
    ("supply changed", lambda c: c["conditions"]["R3"]["supplies_v"].__setitem__(0, 1.1)),
    ("vdd changed", lambda c: c["supply"].__setitem__("vdd_v", 1.3)),
    ("temperature changed", lambda c: c.__setitem__("temperature_c", 25)),
    ("fclk changed", lambda c: c["conditions"]["R1"].__setitem__("fclk_mhz", 1.0)),
    ("MC runs changed", lambda c: c["conditions"]["A3"].__setitem__("runs", 3)),
    ("number as string", lambda c: c["ids"]["R5"]["limit"].__setitem__("value", "400")),
    ("bool for number", lambda c: c["conditions"]["A3"].__setitem__("runs", True)),
])
def test_garbled_copy_fails(spec, project_copy, name, fn):
    assert specfile.compare(spec, _garble(project_copy, fn)) != [], name


@pytest.mark.parametrize("old,new", [
    ("| R5 | total supply current | at most 400 µA |", "| R5 | total supply current | at most 450 µA |"),
    ("| S2 | spurious-free range | at least 62 dB |", "| S2 | spurious-free range | at most 62 dB |"),
    ("| F4 | a capacitor-spacing cut | DRC |\n", ""),
    ("Monte Carlo of 30 runs", "Monte Carlo of 20 runs"),
    ("supplies of 1.08 V, 1.2 V and 1.32 V", "supplies of 1.08 V, 1.2 V and 1.30 V"),
])
def test_garbled_specification_differs(spec_text, project_copy, old, new):
    assert old in spec_text
    parsed = None
    try:
        parsed = specfile.parse_text(spec_text.replace(old, new, 1))
    except specfile.SpecError:
        return
    assert specfile.compare(parsed, project_copy) != []


@pytest.mark.parametrize("old,new", [
    ("(mos_tt, mos_ss, mos_ff, mos_sf, mos_fs)", "(mos_tt, mos_ss, mos_ff, mos_sf)"),
    ("(res_typ, res_wcs, res_bcs)", "(res_typ, res_wcs)"),
    ("(mos_ss, cap_wcs, res_wcs) and (mos_ff", "(mos_ss, cap_wcs, res_xx) and (mos_ff"),
    ("Conditions: 27 °C", "Conditions: room temperature"),
    ("| within 3 % |", "| within 4 % |"),
])
def test_garbled_specification_raises(spec_text, old, new):
    assert old in spec_text
    with pytest.raises(specfile.SpecError):
        specfile.parse_text(spec_text.replace(old, new, 1))


def test_missing_specification_fails(tmp_path):
    with pytest.raises(specfile.SpecError):
        specfile.parse_spec(tmp_path / "specification.md")


def test_missing_or_garbled_copy_fails(tmp_path):
    with pytest.raises(specfile.SpecError):
        specfile.load_copy(tmp_path / "oxstep.yaml")
    bad = tmp_path / "bad.yaml"
    bad.write_text("ids: [B1\n")
    with pytest.raises(specfile.SpecError):
        specfile.load_copy(bad)


def _fake_kit(**over):
    k = types.SimpleNamespace(MOS_CORNERS=list(kit.MOS_CORNERS), CAP_CORNERS=list(kit.CAP_CORNERS),
                              RES_CORNERS=list(kit.RES_CORNERS), SHORT_CORNERS=list(kit.SHORT_CORNERS),
                              ALL_CORNERS=list(kit.ALL_CORNERS), VDD=kit.VDD, TEMP_C=kit.TEMP_C)
    for a, v in over.items():
        setattr(k, a, v)
    return k


@pytest.mark.parametrize("over", [
    {"MOS_CORNERS": ["mos_tt", "mos_ss", "mos_ff", "mos_sf"]},
    {"CAP_CORNERS": ["cap_typ", "cap_bcs", "cap_wcs"]},
    {"SHORT_CORNERS": [("mos_tt", "cap_typ", "res_typ"), ("mos_ss", "cap_wcs", "res_wcs")]},
    {"SHORT_CORNERS": [("mos_tt", "cap_typ", "res_typ"), ("mos_ss", "cap_bcs", "res_wcs"),
                       ("mos_ff", "cap_bcs", "res_bcs")]},
    {"ALL_CORNERS": list(kit.ALL_CORNERS)[:44]},
    {"VDD": 1.3},
    {"TEMP_C": 25},
])
def test_garbled_kit_fails(spec, over):
    assert specfile.compare_kit(spec, _fake_kit()) == []
    assert specfile.compare_kit(spec, _fake_kit(**over)) != []


# --- what the benches and sizing use is the specification's

def test_design_values_are_the_specifications(spec):
    v = specfile.design_values()
    assert v["vdd_v"] == spec["supply"]["vdd_v"] and v["temp_c"] == spec["temperature_c"]
    assert v["fclk_hz"] == spec["conditions"]["R1"]["fclk_mhz"] * 1e6
    assert v["r1_amplitude_v"] == spec["conditions"]["R1"]["amplitude_v_peak_diff"]
    assert v["r2_tolerance"] == spec["conditions"]["R2"]["tolerance_pct"] / 100
    assert v["r5_supply_max_ua"] == spec["ids"]["R5"]["limit"]["value"]


ANALOG_BLOCKS = [b for b in kit.all_blocks() if kit.block_yaml(b).get("kind") != "rtl"]


@pytest.mark.parametrize("block", ANALOG_BLOCKS)
def test_each_blocks_sizing_and_benches_use_the_specifications_values(spec, block):
    """Every block's sizing constants that stand for a specification value, and its benches'
    supply and temperature, equal the specification's (every block but a digital one, block.yaml
    kind: rtl, which has no sizing or benches)."""
    sz = kit.load_block_module(block, "sizing")
    want = {"VDD": spec["supply"]["vdd_v"], "TEMP_C": spec["temperature_c"],
            "FCLK_HZ": spec["conditions"]["R1"]["fclk_mhz"] * 1e6,
            "VOUT_PK_DIFF": spec["conditions"]["R1"]["amplitude_v_peak_diff"],
            "R2_LIMIT": spec["conditions"]["R2"]["tolerance_pct"] / 100,
            "R5_SUPPLY_MAX_UA": spec["ids"]["R5"]["limit"]["value"]}
    for name, value in want.items():
        if hasattr(sz, name):
            assert getattr(sz, name) == value, name
    ctx = sz.bench_context()
    assert ctx["vdd"] == spec["supply"]["vdd_v"] and ctx["temp"] == spec["temperature_c"]
    if "period_ns" in ctx:
        assert ctx["period_ns"] == pytest.approx(1e3 / spec["conditions"]["R1"]["fclk_mhz"])


def test_extraction_check_uses_the_specifications_supply_and_temperature(spec):
    from oxstep import pex
    assert pex.SUPPLY_PINS["vdd"] == spec["supply"]["vdd_v"]
    assert pex.MID_V == spec["supply"]["vdd_v"] / 2
    deck = pex.op_check_deck("x.spice", "t", ["vdd", "vss", "a"])
    assert f".temp {spec['temperature_c']}" in deck.splitlines()
    assert f"V_vdd vdd 0 {spec['supply']['vdd_v']}" in deck.splitlines()


@pytest.mark.parametrize("fn", [
    lambda c: c["conditions"]["R1"].pop("fclk_mhz"),
    lambda c: c["supply"].__setitem__("vdd_v", "1.2"),
    lambda c: c["ids"]["R5"]["limit"].__setitem__("unit", "mA"),
    lambda c: c.pop("temperature_c"),
])
def test_design_values_of_a_garbled_copy_fail(tmp_path, project_copy, fn):
    import yaml
    c = copy.deepcopy(project_copy)
    fn(c)
    p = tmp_path / "oxstep.yaml"
    p.write_text(yaml.safe_dump(c))
    with pytest.raises(specfile.SpecError):
        specfile.design_values(p)
